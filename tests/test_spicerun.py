import pytest

from measure import MeasureError, spicerun

DECK = """* parameter test
.param gsel=0
.param held=0 gsel=0
.param gain={10 + 22*gsel}
vsource top 0 {gain}
rload top 0 1k
.control
op
print v(top)
.endc
.end
"""


def write_header(folder, text):
    header = folder / "header.spice"
    header.write_text(text)
    (folder / "netlist.spice").write_text("* no cells\n")
    return header, folder / "netlist.spice"


# HEADER PARAMETERS

def test_header_names(tmp_path):
    header, _ = write_header(tmp_path, ".param vdd=1.2\n.PARAM vrail=0.9 GSEL=1.0\n.temp 27\n")
    assert spicerun.header_parameters(header) == {"vdd", "vrail", "gsel"}


def test_missing_header_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        spicerun.header_parameters(tmp_path / "absent.spice")


# DECK DEFAULTS

def test_header_value_holds():
    lines = spicerun.yield_defaults(DECK.splitlines()[1:], {"gsel"})
    assert ".param gsel=0" not in lines
    assert ".param held=0" in lines
    assert ".param gain={10 + 22*gsel}" in lines


def test_other_defaults_stay():
    lines = DECK.splitlines()[1:]
    assert spicerun.yield_defaults(lines, {"vrail"}) == lines


# THROUGH NGSPICE
# The deck's gain is 10 in range A and 32 in range B, so a default that overrides the header shows.

@pytest.mark.parametrize("gsel, expected", [(0, 10.0), (1, 32.0)])
def test_range_reaches_the_deck(tmp_path, gsel, expected):
    header, netlist = write_header(tmp_path, f".param vdd=1.2\n.param gsel={gsel}\n")
    log = spicerun.run(DECK.splitlines(), "parameters", tmp_path, header, netlist)
    values = [float(line.split("=")[1]) for line in log.read_text().splitlines()
              if line.strip().startswith("v(top) =")]
    assert values == [pytest.approx(expected, rel=1e-6)]


def test_empty_deck_fails(tmp_path):
    header, netlist = write_header(tmp_path, ".param gsel=1\n")
    with pytest.raises(MeasureError, match="empty deck"):
        spicerun.run([], "empty", tmp_path, header, netlist)
