import os
import subprocess
import sys

import pytest

from deckrun import CASES, ROOT
from measure import MeasureError, startbench

PIECES = CASES / "startup_pieces.sp"


def found_names(found):
    return sorted((piece.name, sign) for piece, sign in found)


def pieces(text):
    return startbench.mos_pieces(startbench.subcircuit(text)[1])


# FINDING THE DEVICES

def test_reference_branch():
    found = startbench.find(pieces(PIECES.read_text()), startbench.REFERENCE)
    assert found_names(found) == [("x17", -1), ("x41", 1)]


def test_start_up_device():
    found = startbench.find(pieces(PIECES.read_text()), startbench.START)
    assert found_names(found) == [("x1", 1), ("x23", -1)]


def test_start_up_device_with_its_drain_elsewhere():
    text = PIECES.read_text().replace("X1 pgate sense", "X1 pgte sense").replace("VSS SENSE PGATE", "VSS SENSE PGTE")
    with pytest.raises(MeasureError, match="no start-up device in vitsa_bias"):
        startbench.find(pieces(text), startbench.START)


def test_ports():
    ports, _ = startbench.subcircuit(PIECES.read_text())
    assert ports == ["vdd", "vss", "nbias", "pbias", "obias"]


def test_current_expression():
    found = startbench.find(pieces(PIECES.read_text()), startbench.REFERENCE)
    expression = startbench.current("xdut.xbias", found)
    assert expression == ("(0 + @n.xdut.xbias.x41.nsg13_lv_nmos[ids]*@n.xdut.xbias.x41.nsg13_lv_nmos[sdint]"
                          " - @n.xdut.xbias.x17.nsg13_lv_nmos[ids]*@n.xdut.xbias.x17.nsg13_lv_nmos[sdint])")


DECK = ["title", "v1 a 0 1", ".end"]
MEASUREMENT = [".control", "let iop = {reference}", "save {probes}", "let istart = {start}", ".endc"]


def test_fill():
    text = PIECES.read_text()
    reference = startbench.find(pieces(text), startbench.REFERENCE)
    start = startbench.find(pieces(text), startbench.START)
    filled = startbench.fill(DECK, MEASUREMENT, "xdut", reference, start)
    assert filled[:2] == DECK[:2] and filled[-1] == ".end"
    assert filled[3] == f"let iop = {startbench.current('xdut', reference)}"
    assert filled[4].split()[1:] == [startbench.probe("xdut", piece, quantity) for piece, _ in reference + start
                                     for quantity in ("ids", "sdint")]
    assert filled[5] == f"let istart = {startbench.current('xdut', start)}"


def test_fill_without_a_start_up_device():
    reference = startbench.find(pieces(PIECES.read_text()), startbench.REFERENCE)
    filled = startbench.fill(DECK, MEASUREMENT, "xdut", reference, [])
    assert filled[3].startswith('echo "no start-up device')
    assert "let istart = 0*time" in filled
    assert len(filled[5].split()) == 1 + 2 * len(reference)


# FAILURES

@pytest.mark.parametrize("dropped, what", [(("X41 ", "X17 ", "+ "), "reference branch"),
                                           (("X1 ", "x23 "), "start-up device")])
def test_missing_device(dropped, what):
    text = "\n".join(line for line in PIECES.read_text().splitlines() if not line.startswith(dropped))
    rule = startbench.REFERENCE if what == "reference branch" else startbench.START
    with pytest.raises(MeasureError, match=f"no {what} in vitsa_bias"):
        startbench.find(pieces(text), rule)


@pytest.mark.parametrize("change, message", [
    ((".subckt vitsa_bias", ".subckt vitsa_reference"), "0 definitions of subcircuit vitsa_bias"),
    ((".ends vitsa_bias", ""), "vitsa_bias has no .ends"),
    (("X41 ngate ngate vss vss", "X41 ngate ngate vss"), "x41: sg13_lv_nmos with 3 nodes"),
    (("* Extracted", "+ Extracted"), "starts with a continuation"),
], ids=["no_subcircuit", "no_ends", "three_nodes", "continuation_first"])
def test_garbled_netlist(change, message):
    text = PIECES.read_text().replace(*change, 1)
    with pytest.raises(MeasureError, match=message):
        pieces(text)


def test_two_definitions():
    text = PIECES.read_text()
    with pytest.raises(MeasureError, match="2 definitions"):
        pieces(text + text)


@pytest.mark.parametrize("deck, measurement, message", [
    (DECK, MEASUREMENT[:3] + MEASUREMENT[4:], r"no \{start\}"),
    (DECK[:2], MEASUREMENT, "no .end"),
    (DECK[:2] + [".control", ".endc", ".end"], MEASUREMENT, "a .control block of its own"),
], ids=["no_place", "no_end", "own_control"])
def test_deck_and_measurement_that_do_not_fit(deck, measurement, message):
    with pytest.raises(MeasureError, match=message):
        startbench.fill(deck, measurement, "xdut", [], [])


@pytest.mark.parametrize("log, message", [
    ("ready_us = 9.2\n", "no injection_pct"),
    ("ready_us = 9.2\ninjection_pct = nan%\n", "not a number"),
])
def test_figures_missing_or_garbled(tmp_path, log, message):
    path = tmp_path / "startup.log"
    path.write_text(log)
    with pytest.raises(MeasureError, match=message):
        startbench.figures(path)


def test_figures(tmp_path):
    path = tmp_path / "startup.log"
    path.write_text("state 0: ready after 9.2 us\nready_us = 9.2\ninjection_pct = 0.0018\n")
    assert startbench.figures(path) == [("ready_us", 9.2, ".6g"), ("injection_pct", 0.0018, ".6g")]
    assert startbench.figures(path, ("ready_us",)) == [("ready_us", 9.2, ".6g")]


def test_without_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "measure.startbench", "benches/startup.sp", "--bias", "xdut.xbias"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not set" in result.stderr
    assert " = " not in result.stdout
