import tomllib

import pytest

from deckrun import ROOT, run_deck, run_post

BENCHES = {bench["name"]: bench for bench in
           tomllib.loads((ROOT / "signoff" / "vitsa_fbnet.toml").read_text())["bench"]}
NETWORK = ROOT / "circuits" / "vitsa_fbnet.sp"


def network(folder, old=None, new=None):
    """The schematic network, with one switch line changed when old and new are given."""
    text = NETWORK.read_text()
    if old:
        assert old in text
        text = text.replace(old, new)
    path = folder / "network.sp"
    path.write_text(text)
    return path


def ratio(folder, netlist, gsel):
    run = run_deck(folder, "fbnetratio", {"vitsa_fbnet": netlist}, {"gsel": gsel}, kit=True)
    (folder / "run.log").write_text(run.output)
    assert run.returncode == 0, run.output[-2000:]
    status, output = run_post(folder, BENCHES["fbnetratio"]["post"], run)
    assert status == 0, output
    return run.figures


# RANGES
# Both sides hold 30 against 3 units in range A and 32 against 1 in range B.

@pytest.mark.parametrize("gsel, count", [(0, 10.0), (1, 32.0)])
def test_ratio_follows_the_range(tmp_path, gsel, count):
    figures = ratio(tmp_path, network(tmp_path), gsel)
    for name in ("ratio_vv", "ratio_n_vv", "ratio_worst_vv"):
        assert figures[name] == pytest.approx(count, rel=2e-3)


# COPIED TAP ON EITHER SIDE
# A range B switch moved to the range A tap reads 10 on its side, and the worse side is that one.

@pytest.mark.parametrize("old, new, copied, kept", [
    ("xswbn tn1 selb", "xswbn tn3 selb", "ratio_n_vv", "ratio_vv"),
    ("xswbp tp1 selb", "xswbp tp3 selb", "ratio_vv", "ratio_n_vv"),
])
def test_copied_tap_is_the_worse_side(tmp_path, old, new, copied, kept):
    figures = ratio(tmp_path, network(tmp_path, old, new), 1)
    assert figures[copied] == pytest.approx(10.0, rel=2e-3)
    assert figures[kept] == pytest.approx(32.0, rel=2e-3)
    assert figures["ratio_worst_vv"] == pytest.approx(10.0, rel=2e-3)
