import pytest

from measure import MeasureError, devices

# A SMALL LOGICAL LISTING
# Two blocks, one of them drawn: its pair is split into fingers, one with drain and source swapped.
LISTING = """\
\t* devices test

   10 : .subckt sg13_lv_nmos d g s b params: w=0.35u l=0.34u ng=1
   11 : .model sg13g2_lv_nmos_psp psp103va type=+1
   12 : .if {rfmode==0}
   13 : nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w={w} l={l}
   14 : .endif
   15 : .ends
   16 : .subckt sg13_lv_pmos d g s b params: w=0.35u l=0.28u ng=1
   17 : psg13_lv_pmos d g s b sg13g2_lv_pmos_psp w={w} l={l}
   18 : nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp w={w} l={l}
   19 : .ends
   20 : .subckt ota vdd vss inp inn outp
   21 : x0 foldp inp tail vss sg13_lv_nmos 6u 0.5u 1
   22 : x1 tail inn foldn vss sg13_lv_nmos 6u 0.5u 1
   23 : x2 tail bias vss vss sg13_lv_nmos 8u 1u 1
   24 : x3 vss vss vss vss sg13_lv_nmos 6u 0.5u 1
   25 : x4 outp foldp vdd vdd sg13_lv_pmos 8u 0.5u 1
   26 : cw0 foldp vss 1f
   27 : .ends ota
   28 : .subckt bias vdd vss out
   29 : xm9 out out vss vss sg13_lv_nmos 2u 8u 1
   30 : .ends bias
   31 : xdut vdd 0 xp xn out ota
   32 : xbias vdd 0 bias bias
   33 : vsupply vdd 0 1.2
"""

NAMES = {
    "pair_p": "n.xdut.x0.nsg13_lv_nmos",
    "pair_n": "n.xdut.x1.nsg13_lv_nmos",
    "tail": "n.xdut.x2.nsg13_lv_nmos",
    "dummy": "n.xdut.x3.nsg13_lv_nmos",
    "second": "n.xdut.x4.nsg13_lv_pmos",
    "startup": "n.xbias.xm9.nsg13_lv_nmos",
}

# VDS, VDSSAT, IDS
NOMINAL = {
    "pair_p": (0.40, 0.12, 100e-6),
    "pair_n": (-0.35, 0.12, -100e-6),  # drain and source swapped in the listing
    "tail": (0.30, 0.15, 200e-6),
    "dummy": (0.0, 0.10, 0.0),
    "second": (0.50, 0.20, 260e-6),
    "startup": (0.02, 0.30, 1e-9),
}


def show_text(values):
    lines = ["c.xdut.cw0:", "    model              = C", "        vds             ?????????"]
    for key, (vds, vdss, ids) in values.items():
        lines += [f"{NAMES[key]}:", "    model              = psp",
                  f"        vds {vds:>20.6g}", f"       vdss {vdss:>20.6g}", f"        ids {ids:>20.6g}"]
    return "\n".join(lines) + "\n"


def write(folder, values=None, listing=LISTING, name="devices.txt"):
    (folder / "netlist.txt").write_text(listing)
    (folder / name).write_text(show_text(values or NOMINAL))
    return str(folder / "netlist.txt"), str(folder / name)


def changed(**changes):
    return {**NOMINAL, **changes}


# NETLIST

def test_terminals_follow_the_hierarchy(tmp_path):
    found = {device.name: device for device in devices.transistors(*devices.read_listing(write(tmp_path)[0]))}
    assert set(found) == set(NAMES.values())
    pair_n = found[NAMES["pair_n"]]
    assert (pair_n.drain, pair_n.gate, pair_n.source) == ("xdut.tail", "xn", "xdut.foldn")
    assert found[NAMES["second"]].kind == "pmos"
    assert found[NAMES["startup"]].source == "0"
    assert found[NAMES["startup"]].drain == "bias"


# PAIR GUARD

def pair(folder, values=None, listing=LISTING, current=150e-6):
    netlist, show = write(folder, values, listing)
    return devices.main(["pair", netlist, show, "xdut.tail", "xdut.foldp", "xdut.foldn",
                         "--margin", "0.05", "--current", str(current)])


def test_pair_found_by_its_nets(tmp_path, capsys):
    assert pair(tmp_path) == 0
    out = capsys.readouterr().out
    assert "2 devices" in out
    assert "least margin 0.2300 V (xdut.x1)" in out  # the swapped finger, 0.35 - 0.12
    assert "current 0.0002 A" in out


@pytest.mark.parametrize("values, status", [
    (changed(pair_n=(-0.171, 0.12, -100e-6)), 0),
    (changed(pair_n=(-0.169, 0.12, -100e-6)), 1),
    (changed(pair_p=(0.169, 0.12, 100e-6)), 1),
    (changed(tail=(0.01, 0.15, 200e-6)), 0),  # the tail is no part of the pair
])
def test_pair_margin_limit(tmp_path, values, status):
    assert pair(tmp_path, values) == status


@pytest.mark.parametrize("first, second", [(70e-6, 20e-6), (20e-6, 70e-6)])
def test_pair_current_is_the_sum(tmp_path, first, second):
    values = changed(pair_p=(0.4, 0.12, first), pair_n=(-0.35, 0.12, -second))
    assert pair(tmp_path, values, current=85e-6) == 0
    assert pair(tmp_path, values, current=95e-6) == 1


def test_pair_missing_fails(tmp_path, capsys):
    listing = LISTING.replace("x0 foldp inp tail", "x0 foldp inp other").replace("x1 tail inn foldn", "x1 other inn foldn")
    assert pair(tmp_path, listing=listing) == 1
    assert "no transistor between" in capsys.readouterr().err


# MARGINS OVER EVERY DEVICE

def margins(folder, *runs, skip=("xbias",)):
    files = []
    for number, values in enumerate(runs):
        netlist, show = write(folder, values, name=f"devices_{number}.txt")
        files.append(show)
    return devices.main(["margins", netlist, *files, "--skip", *skip])


def figure(out):
    return float(out.split("worst_mv = ")[1])


def test_least_margin_and_the_device(tmp_path, capsys):
    assert margins(tmp_path, NOMINAL) == 0
    out = capsys.readouterr().out
    assert "checked 4 transistors" in out  # the dummy and the skipped bias are left out
    assert "least margin: xdut.x2" in out
    assert figure(out) == pytest.approx(150.0, abs=0.01)  # the tail, against 0.28 and 0.23 for the pair and 0.30 for x4


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_over_the_operating_points(tmp_path, capsys, order):
    runs = [changed(second=(0.30, 0.20, 260e-6)), changed(second=(0.26, 0.20, 260e-6))]
    assert margins(tmp_path, *(runs[i] for i in order)) == 0
    out = capsys.readouterr().out
    assert figure(out) == pytest.approx(60.0, abs=0.01)
    assert f"xdut.x4 at {tmp_path / f'devices_{order.index(1)}.txt'}" in out


def test_swapped_finger_counts_its_size(tmp_path, capsys):
    assert margins(tmp_path, changed(pair_n=(-0.20, 0.12, -100e-6))) == 0
    assert figure(capsys.readouterr().out) == pytest.approx(80.0, abs=0.01)


def test_skip_names_whole_devices_only(tmp_path, capsys):
    assert margins(tmp_path, NOMINAL, skip=("xbias.xm",)) == 0
    out = capsys.readouterr().out
    assert "checked 5 transistors" in out
    assert figure(out) == pytest.approx(-280.0, abs=0.01)  # the start-up device, 0.02 - 0.30


# BROKEN INPUTS

def test_device_without_values_fails(tmp_path, capsys):
    values = dict(NOMINAL)
    del values["second"]
    assert margins(tmp_path, values) == 1
    assert "no vds, vdss and ids for n.xdut.x4.nsg13_lv_pmos" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "garbled\nnothing here\n"])
def test_garbled_show_fails(tmp_path, text):
    netlist, show = write(tmp_path)
    (tmp_path / "devices.txt").write_text(text)
    assert devices.main(["margins", netlist, show]) == 1


@pytest.mark.parametrize("text", ["", "x1 a b c\n"])
def test_garbled_listing_fails(tmp_path, text):
    netlist, show = write(tmp_path, listing=text)
    assert devices.main(["margins", netlist, show]) == 1


def test_missing_files_fail(tmp_path):
    netlist, show = write(tmp_path)
    assert devices.main(["margins", str(tmp_path / "none.txt"), show]) == 1
    assert devices.main(["margins", netlist, str(tmp_path / "none.txt")]) == 1


def test_wrong_port_count_fails(tmp_path):
    listing = LISTING.replace("x4 outp foldp vdd vdd sg13_lv_pmos", "x4 outp foldp vdd sg13_lv_pmos")
    netlist, show = write(tmp_path, listing=listing)
    with pytest.raises(MeasureError):
        devices.transistors(*devices.read_listing(netlist))
