import pytest

from measure import supply
from measure.devices import read_listing, transistors

# A RESISTIVE EXTRACTION IN MINIATURE
# Each half has two fold-source fingers, one of them with drain and source swapped, on pieces
# of vdd inside the drawn cell; a cascode and a pair device touch the fold nets too.
LISTING = """\
\t* supply test

   10 : .subckt sg13_lv_nmos d g s b params: w=0.35u l=0.34u ng=1
   11 : nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w={w} l={l}
   12 : .ends
   13 : .subckt sg13_lv_pmos d g s b params: w=0.35u l=0.28u ng=1
   14 : nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp w={w} l={l}
   15 : .ends
   16 : .subckt ota vdd vss inp inn pbias
   17 : x0 foldp pbias vdd__label5xt1 vdd sg13_lv_pmos 4u 1u 1
   18 : x1 vdd__label5xt2 pbias foldp__a_n93t4 vdd sg13_lv_pmos 4u 1u 1
   19 : x2 foldn pbias vdd__label5xt3 vdd sg13_lv_pmos 4u 1u 1
   20 : x3 foldn__a_n13t2 pbias vdd vdd sg13_lv_pmos 4u 1u 1
   21 : x4 d1p pcas foldp vdd sg13_lv_pmos 8u 0.5u 1
   22 : x5 foldp inp tail vss sg13_lv_nmos 6u 0.5u 1
   23 : r0 vdd vdd__label5xt1 2
   24 : .ends ota
   25 : xdut vdd 0 xp xn pbias ota
   26 : vsupply vdd 0 1.2
"""

NODES = {
    "vdd": 1.2,
    "xdut.vdd__label5xt1": 1.1990,
    "xdut.vdd__label5xt2": 1.1980,
    "xdut.vdd__label5xt3": 1.1996,
    "xdut.foldp": 0.95,
    "xdut.foldn": 0.95,
}


def write(folder, nodes=NODES, listing=LISTING):
    (folder / "netlist.txt").write_text(listing)
    (folder / "nodes.txt").write_text("".join(f"{name} = {value:.6e}\n" for name, value in nodes.items()))


def figures(folder, capsys):
    code = supply.main([str(folder / "netlist.txt"), str(folder / "nodes.txt"), "xdut.foldp", "xdut.foldn"])
    out = capsys.readouterr()
    assert code == 0, out.err
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.out.splitlines() if " = " in line}


# KNOWN ANSWERS

def test_levels_of_both_halves(tmp_path, capsys):
    # foldp fingers at 1.1990 and 1.1980, foldn fingers at 1.1996 and the pin, 1.2000
    write(tmp_path)
    found = figures(tmp_path, capsys)
    assert found["drop_p_mv"] == pytest.approx(1.5, abs=1e-3)
    assert found["drop_n_mv"] == pytest.approx(0.2, abs=1e-3)
    assert found["half_difference_uv"] == pytest.approx(-1300.0, abs=0.1)


def test_halves_swapped_turn_the_sign(tmp_path, capsys):
    swapped = dict(NODES, **{"xdut.vdd__label5xt1": 1.1996, "xdut.vdd__label5xt2": 1.2, "xdut.vdd__label5xt3": 1.1970})
    write(tmp_path, swapped)
    found = figures(tmp_path, capsys)
    assert found["drop_p_mv"] == pytest.approx(0.2, abs=1e-3)
    assert found["drop_n_mv"] == pytest.approx(1.5, abs=1e-3)
    assert found["half_difference_uv"] == pytest.approx(1300.0, abs=0.1)


def test_only_fold_sources_are_counted(tmp_path):
    write(tmp_path)
    devices = transistors(*read_listing(tmp_path / "netlist.txt"))
    assert sorted(supply.fold_sources(devices, "xdut.foldp", "vdd")) == \
        ["xdut.vdd__label5xt1", "xdut.vdd__label5xt2"]
    assert sorted(supply.fold_sources(devices, "xdut.foldn", "vdd")) == ["vdd", "xdut.vdd__label5xt3"]


# INPUTS THAT MUST FAIL

def run(folder, *folds):
    return supply.main([str(folder / "netlist.txt"), str(folder / "nodes.txt"), *folds])


def test_missing_nodes_file_fails(tmp_path, capsys):
    write(tmp_path)
    (tmp_path / "nodes.txt").unlink()
    assert run(tmp_path, "xdut.foldp", "xdut.foldn") == 1
    assert "cannot read the node voltages" in capsys.readouterr().err


def test_garbled_nodes_fail(tmp_path, capsys):
    write(tmp_path)
    (tmp_path / "nodes.txt").write_text("vdd = 1.2\nxdut.vdd__label5xt1 = fast\n")
    assert run(tmp_path, "xdut.foldp", "xdut.foldn") == 1
    assert "nodes.txt:2" in capsys.readouterr().err


def test_missing_node_fails(tmp_path, capsys):
    write(tmp_path, {name: value for name, value in NODES.items() if name != "xdut.vdd__label5xt3"})
    assert run(tmp_path, "xdut.foldp", "xdut.foldn") == 1
    assert "xdut.vdd__label5xt3" in capsys.readouterr().err


def test_fold_without_sources_fails(tmp_path, capsys):
    write(tmp_path)
    assert run(tmp_path, "xdut.foldp", "xdut.tail") == 1
    out = capsys.readouterr()
    assert "no PMOS between xdut.tail and vdd" in out.err and " = " not in out.out
