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
   29 : xm1 ngate ngate vss vss sg13_lv_nmos 4u 8u 1
   30 : xm9 sense ngate vss vss sg13_lv_nmos 2u 8u 1
   31 : xm11 vss sense pgate vss sg13_lv_nmos 0.5u 2u 1
   32 : .ends bias
   33 : xdut vdd 0 xp xn out ota
   34 : xbias vdd 0 bias bias
   35 : vsupply vdd 0 1.2
"""

NAMES = {
    "pair_p": "n.xdut.x0.nsg13_lv_nmos",
    "pair_n": "n.xdut.x1.nsg13_lv_nmos",
    "tail": "n.xdut.x2.nsg13_lv_nmos",
    "dummy": "n.xdut.x3.nsg13_lv_nmos",
    "second": "n.xdut.x4.nsg13_lv_pmos",
    "reference": "n.xbias.xm1.nsg13_lv_nmos",
    "startup": "n.xbias.xm9.nsg13_lv_nmos",
    "injector": "n.xbias.xm11.nsg13_lv_nmos",
}

# VDS, VDSSAT, IDS
NOMINAL = {
    "pair_p": (0.40, 0.12, 100e-6),
    "pair_n": (-0.35, 0.12, -100e-6),  # drain and source swapped in the listing
    "tail": (0.30, 0.15, 200e-6),
    "dummy": (0.0, 0.10, 0.0),
    "second": (0.50, 0.20, 260e-6),
    "reference": (0.55, 0.12, 10e-6),
    "startup": (0.02, 0.30, 1e-9),
    "injector": (0.0, 0.25, 0.0),  # drawn with pgate as its source
}


def show_text(values, names=NAMES):
    lines = ["c.xdut.cw0:", "    model              = C", "        vds             ?????????"]
    for key, (vds, vdss, ids) in values.items():
        lines += [f"{names[key]}:", "    model              = psp",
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
    assert found[NAMES["startup"]].drain == "xbias.sense"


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

START_UP = ["xbias.ngate", "xbias.pgate", "xbias.sense", "0"]


def margins(folder, *runs, listing=LISTING, start_up=START_UP):
    files = []
    for number, values in enumerate(runs):
        netlist, show = write(folder, values, listing, name=f"devices_{number}.txt")
        files.append(show)
    return devices.main(["margins", netlist, *files, "--start-up", *start_up])


def figure(out):
    return float(out.split("worst_mv = ")[1])


def test_least_margin_and_the_device(tmp_path, capsys):
    assert margins(tmp_path, NOMINAL) == 0
    out = capsys.readouterr().out
    assert "left out 2 start-up devices on xbias.sense, beside a reference branch of 1 pieces" in out
    assert "checked 5 transistors" in out  # the dummy and the start-up devices are left out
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


# START-UP DEVICES BY THEIR NETS

def test_start_up_device_moved_off_sense_is_counted(tmp_path, capsys):
    listing = LISTING.replace("xm9 sense ngate vss", "xm9 other ngate vss")
    assert margins(tmp_path, NOMINAL, listing=listing) == 0
    out = capsys.readouterr().out
    assert "left out 1 start-up devices" in out
    assert "checked 6 transistors" in out
    assert figure(out) == pytest.approx(-280.0, abs=0.01)  # xm9, 0.02 - 0.30


def test_reference_pieces_either_way_round(tmp_path, capsys):
    listing = LISTING.replace("   32 : .ends bias", "   32 : xm1b vss ngate ngate vss sg13_lv_nmos 4u 8u 1\n   33 : .ends bias")
    names = {**NAMES, "reference_b": "n.xbias.xm1b.nsg13_lv_nmos"}
    (tmp_path / "netlist.txt").write_text(listing)
    (tmp_path / "devices.txt").write_text(show_text({**NOMINAL, "reference_b": (-0.55, 0.12, -10e-6)}, names))
    assert devices.main(["margins", str(tmp_path / "netlist.txt"), str(tmp_path / "devices.txt"),
                         "--start-up", *START_UP]) == 0
    assert "beside a reference branch of 2 pieces" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, message", [
    ("xm1 ngate ngate vss vss", "xm1 ngate ngate other vss", "0 reference devices on xbias.ngate"),
    ("xm1 ngate ngate vss vss", "xm1 ngate other vss vss", "0 reference devices on xbias.ngate"),
    ("xm11 vss sense pgate vss", "xm11 vss sense other vss", "0 start-up devices from xbias.pgate"),
    ("xm11 vss sense pgate vss", "xm11 vss other pgate vss", "0 start-up devices from xbias.pgate"),
])
def test_missing_start_up_circuit_fails(tmp_path, capsys, old, new, message):
    assert margins(tmp_path, NOMINAL, listing=LISTING.replace(old, new)) == 1
    error = capsys.readouterr().err
    assert message in error and "the start-up circuit is not where the check looks" in error


def test_start_up_nets_of_another_block_fail(tmp_path, capsys):
    assert margins(tmp_path, NOMINAL, start_up=["xdut.ngate", "xdut.pgate", "xdut.sense", "0"]) == 1
    assert "the start-up circuit is not where the check looks" in capsys.readouterr().err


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


# RANGE DEVICES
# A network with its tap switches, their inverters, a shorted dummy on a tap and a device gated by xp.
RANGE_LISTING = """\
\t* range devices test

   10 : .subckt sg13_lv_nmos d g s b params: w=0.35u l=0.34u ng=1
   13 : nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w={w} l={l}
   15 : .ends
   16 : .subckt sg13_lv_pmos d g s b params: w=0.35u l=0.28u ng=1
   18 : nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp w={w} l={l}
   19 : .ends
   20 : .subckt fbnet vdd vss gsel inp xp
   21 : xswa tp3 sela xp inp sg13_lv_pmos 32u 0.13u 8
   22 : xswb xp selb tp1 inp sg13_lv_pmos 32u 0.13u 8
   23 : xinvbn selb gsel vss vss sg13_lv_nmos 1u 0.13u 1
   24 : xinvbp selb gsel vdd vdd sg13_lv_pmos 2u 0.13u 1
   25 : xinvan sela selb vss vss sg13_lv_nmos 1u 0.13u 1
   26 : xinvap sela selb vdd vdd sg13_lv_pmos 2u 0.13u 1
   27 : xdummy tp1 vss tp1 vss sg13_lv_nmos 1u 0.13u 1
   28 : xsense out xp vss vss sg13_lv_nmos 4u 1u 1
   29 : .ends fbnet
   30 : xdut vdd 0 gsel rail xp fbnet
"""
SWITCH_NETS = ["xp", "xdut.tp1", "xdut.tp3"]
DRIVE_NETS = ["gsel", "xdut.selb"]

# VDS, VDSSAT, IDS; every range device conducts at VDS = 0
RANGE_VALUES = {
    "xswa": (0.018, 0.12, 1e-13),
    "xswb": (0.0, 0.12, 0.0),
    "xinvbn": (0.0, 0.10, 0.0),
    "xinvbp": (1.2, 0.15, 1e-12),
    "xinvan": (1.2, 0.10, 1e-12),
    "xinvap": (0.0, 0.15, 0.0),
    "xdummy": (0.0, 0.10, 0.0),
    "xsense": (0.45, 0.20, 20e-6),
}


def range_found(listing=RANGE_LISTING):
    found = devices.transistors(*devices.read_listing(listing))
    switches, drivers = devices.range_devices(found, SWITCH_NETS, DRIVE_NETS)
    return {device.label() for device in switches}, {device.label() for device in drivers}


def range_listing(tmp_path, listing=RANGE_LISTING):
    path = tmp_path / "range.txt"
    path.write_text(listing)
    return str(path)


def test_switches_and_drivers_by_their_nets(tmp_path):
    switches, drivers = range_found(range_listing(tmp_path))
    assert switches == {"xdut.xswa", "xdut.xswb"}  # xswb with drain and source swapped, gated by selb
    assert drivers == {"xdut.xinvbn", "xdut.xinvbp", "xdut.xinvan", "xdut.xinvap"}


# xswb is gated by selb, a drive net, so only its nets tell it from an inverter. Here xswa is
# sela's only switch, so once it is moved the inverter on sela drives no switch and is counted too.
@pytest.mark.parametrize("old, new, moved, counted", [
    ("xswa tp3 sela xp inp", "xswa tp3 sela xq inp", "xswa", {"xinvan", "xinvap"}),
    ("xswb xp selb tp1 inp", "xswb xq selb tp1 inp", "xswb", set()),
    ("xswb xp selb tp1 inp", "xswb xq selb tq inp", "xswb", set()),
])
def test_moved_switch_is_an_ordinary_device(tmp_path, old, new, moved, counted):
    switches, drivers = range_found(range_listing(tmp_path, RANGE_LISTING.replace(old, new)))
    assert switches == {"xdut.xswa", "xdut.xswb"} - {f"xdut.{moved}"}
    assert drivers == {f"xdut.{name}" for name in {"xinvbn", "xinvbp", "xinvan", "xinvap"} - counted}


def test_moved_inverter_is_an_ordinary_device(tmp_path):
    listing = RANGE_LISTING.replace("xinvbn selb gsel vss", "xinvbn selb other vss")
    switches, drivers = range_found(range_listing(tmp_path, listing))
    assert drivers == {"xdut.xinvbp", "xdut.xinvan", "xdut.xinvap"}


def range_show(folder, values):
    lines = []
    for name, (vds, vdss, ids) in values.items():
        kind = "nmos" if name in ("xinvbn", "xinvan", "xdummy", "xsense") else "pmos"
        lines += [f"n.xdut.{name}.nsg13_lv_{kind}:", f"        vds {vds:>20.6g}",
                  f"       vdss {vdss:>20.6g}", f"        ids {ids:>20.6g}"]
    path = folder / "range_devices.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def range_margins(folder, listing=RANGE_LISTING, values=RANGE_VALUES):
    return devices.main(["margins", range_listing(folder, listing), range_show(folder, values),
                         "--switch-nets", *SWITCH_NETS, "--drive-nets", *DRIVE_NETS])


def test_margins_leave_the_range_devices_out(tmp_path, capsys):
    assert range_margins(tmp_path) == 0
    out = capsys.readouterr().out
    assert "left out 2 range switches and 4 switch-drive devices" in out
    assert "checked 1 transistors" in out  # xsense alone, the dummy being shorted
    assert figure(out) == pytest.approx(250.0, abs=0.01)


def test_margins_count_a_moved_switch(tmp_path, capsys):
    listing = RANGE_LISTING.replace("xswb xp selb tp1 inp", "xswb xq selb tp1 inp")
    assert range_margins(tmp_path, listing) == 0
    out = capsys.readouterr().out
    assert "checked 2 transistors" in out
    assert "least margin: xdut.xswb" in out
    assert figure(out) == pytest.approx(-120.0, abs=0.01)


def without(listing, *names):
    return "".join(line for line in listing.splitlines(True) if not any(f": {name} " in line for name in names))


@pytest.mark.parametrize("listing, message", [
    (RANGE_LISTING.replace("xswa tp3 sela xp", "xswa tp3 sela xq").replace("xswb xp selb", "xswb xq selb"),
     "0 range switches"),
    (without(RANGE_LISTING, "xswa", "xswb"), "0 range switches"),
    (RANGE_LISTING.replace("selb gsel", "selb other").replace("sela selb", "sela other"), "0 drive devices"),
    (without(RANGE_LISTING, "xinvbn", "xinvbp", "xinvan", "xinvap"), "0 drive devices"),
])
def test_margins_fail_without_range_devices(tmp_path, capsys, listing, message):
    assert range_margins(tmp_path, listing) == 1
    error = capsys.readouterr().err
    assert message in error and "the range devices are not where the check looks" in error
