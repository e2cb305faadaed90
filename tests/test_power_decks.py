import tomllib

import pytest

from deckrun import CASES, ROOT, run_deck, run_post

BENCHES = {bench["name"]: bench for bench in
           tomllib.loads((ROOT / "signoff" / "vitsa.toml").read_text())["bench"]}


def deck_and_post(folder, bench, cells, params, kit):
    """The deck, then its post from signoff/vitsa.toml; returns the run, the post's status and output."""
    folder.mkdir(exist_ok=True)
    run = run_deck(folder, bench, cells, params, kit=kit)
    (folder / "run.log").write_text(run.output)
    assert run.returncode == 0, run.output[-2000:]
    status, output = run_post(folder, BENCHES[bench]["post"], run)
    return run, status, output


# POWER-UP
# Each input feeds a known resistance to ground, 0.9 V / 22 kOhm = 40.9 uA on inp and 0.9 V / 12 kOhm
# = 75.0 uA on inn, less the 1 Ohm trace; the well adds its current until the supply is up.

def powerup(folder, load_p=20e3, load_n=10e3, well=0.0):
    params = {"load_p": load_p, "load_n": load_n, "well": well}
    return deck_and_post(folder, "powerup", {"vitsa": CASES / "powerup_channel.sp"}, params, kit=False)


def test_powerup_known_currents(tmp_path):
    run, status, output = powerup(tmp_path)
    assert status == 0, output
    assert run.figures["ramp_p_ua"] == pytest.approx(40.907, abs=0.01)
    assert run.figures["after_p_ua"] == pytest.approx(40.907, abs=0.01)
    assert run.figures["ramp_n_ua"] == pytest.approx(74.994, abs=0.01)
    assert run.figures["kelvin_ua"] == pytest.approx(74.994, abs=0.01)


def test_powerup_well_counts_during_the_ramp(tmp_path):
    run, status, output = powerup(tmp_path, well=300e-6)
    assert status == 0, output
    assert run.figures["ramp_p_ua"] == pytest.approx(340.9, abs=0.1)
    assert run.figures["after_p_ua"] == pytest.approx(40.907, abs=0.01)
    assert run.figures["kelvin_ua"] == pytest.approx(340.9, abs=0.1)


def test_powerup_open_input_fails(tmp_path):
    run, status, output = powerup(tmp_path, load_n=1e12)
    assert status == 1
    assert "the inn trace carries" in output
    assert "kelvin_ua" not in run.figures


# SWITCHES
# The stand-in's switches are small, so nearly all the capacitance on each input is the known one.

def switches(folder, gsel=0, extra=0.0):
    params = {"gsel": gsel, "extra": extra}
    return deck_and_post(folder, "switches", {"vitsa_fbnet": CASES / "switches_fbnet.sp"}, params, kit=True)


@pytest.mark.parametrize("gsel, taps", [(0, ("xdut.tp3", "xdut.tn3")), (1, ("xdut.tp1", "xdut.tn1"))])
def test_switches_follow_the_range(tmp_path, gsel, taps):
    run, status, output = switches(tmp_path, gsel=gsel)
    assert status == 0, output
    for net, tap in zip(("xp", "xn"), taps):
        assert f"{net}: on switch to {tap}" in output


def test_switches_gate_load_taken_off_once(tmp_path):
    bare, status, output = switches(tmp_path / "bare")
    assert status == 0, output
    loaded, status, output = switches(tmp_path / "loaded", extra=100e-15)
    assert status == 0, output
    assert 0 < bare.figures["capacitance_pf"] < 0.01
    assert loaded.figures["capacitance_pf"] - bare.figures["capacitance_pf"] == pytest.approx(0.100, abs=1e-3)
