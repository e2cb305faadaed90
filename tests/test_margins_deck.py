import re
import tomllib

import pytest

from deckrun import ROOT, run_deck, run_post

POST = next(bench["post"] for bench in tomllib.loads((ROOT / "signoff" / "vitsa.toml").read_text())["bench"]
            if bench["name"] == "margins")
VGS = 0.6  # every device, so every NMOS shares one VDSsat and every PMOS another
VDS = 0.9  # every device but the probes
SHUNT = "(v(inp) - v(inn))"  # 50 mV at 500 A
TOLERANCE_MV = 0.1  # VDSsat moves by under 0.01 mV for 100 mV of VDS at this bias
DUMMIES = {"xbias": ["ngate", "pgate", "rsrc", "sense"], "xota": ["d1p", "d1n"]}  # inner nodes of the nodeset


# DEVICE LISTS
# The post finds the start-up devices and the range devices by their nets, see the bench's comment.
REFERENCE = {"xbias.xm1"}
STARTUP = {"xbias.xm9", "xbias.xm10", "xbias.xm11"}
SWITCHES = {"xfbnet.xswap", "xfbnet.xswbp", "xfbnet.xswan", "xfbnet.xswbn"}
DRIVERS = {"xfbnet.xinvbn", "xfbnet.xinvbp", "xfbnet.xinvan", "xfbnet.xinvap"}
COMPENSATION_SWITCHES = {"xota.xswap", "xota.xswbp", "xota.xswan", "xota.xswbn"}
COMPENSATION_DRIVERS = {"xota.xinvan", "xota.xinvap", "xota.xinvbn", "xota.xinvbp"}
LEFT_OUT = STARTUP | SWITCHES | DRIVERS | COMPENSATION_SWITCHES | COMPENSATION_DRIVERS


def channel_transistors(kind):
    """Every sg13_lv transistor of kind ('nmos' or 'pmos') in the channel, as block.device."""
    found = set()
    channel = (ROOT / "circuits" / "vitsa.sp").read_text()
    for block, cell in re.findall(r"^(x\w+)\s.*\s(vitsa_\w+)\s*$", channel, re.M):
        path = ROOT / "circuits" / f"{cell}.sp"
        if not path.exists():
            continue  # the wire loads, in the channel's own file
        netlist = path.read_text()
        for line in netlist.splitlines():
            device = line.split(";")[0].split()
            if device and device[0].startswith("x") and f"sg13_lv_{kind}" in device:
                found.add(f"{block}.{device[0]}")
    return found


def block_lines(block, cell, names):
    """The lines of a block's cell that place the named devices, as block.device to its words."""
    found = {}
    for line in (ROOT / "circuits" / f"{cell}.sp").read_text().splitlines():
        words = line.split(";")[0].split()
        if words and f"{block}.{words[0]}" in names:
            found[f"{block}.{words[0]}"] = words
    return found


NMOS = sorted(channel_transistors("nmos") - LEFT_OUT)
PMOS = sorted(channel_transistors("pmos") - LEFT_OUT)
RANGE_LINES = block_lines("xfbnet", "vitsa_fbnet", SWITCHES | DRIVERS)
COMPENSATION_LINES = block_lines("xota", "vitsa_ota", COMPENSATION_SWITCHES | COMPENSATION_DRIVERS)
START_UP_LINES = block_lines("xbias", "vitsa_bias", REFERENCE | STARTUP)
NPROBE = [device for device in NMOS if device not in REFERENCE][len(NMOS) // 2]
PPROBE = PMOS[len(PMOS) // 2]

# The taps and the OTA inputs of the stand-in's network, each held through a resistor.
NETWORK = ["rtp1 tp1 inp 1k", "rtp3 tp3 inp 3k", "rtn1 tn1 inn 1k", "rtn3 tn3 inn 3k",
           "rxp xp vss 1meg", "rxn xn vss 1meg", "rsela sela vss 1meg", "rselb selb vss 1meg"]

# The nulling nodes and the crossed plates of the stand-in's OTA, each held through a resistor.
COMPENSATION = ["rzp zp vss 1meg", "rzn zn vss 1meg", "rcxp cxp vss 1meg", "rcxn cxn vss 1meg",
                "rrangea rangea vss 1meg", "rrangeb rangeb vss 1meg"]

# The reference's nets, held so that the reference branch runs at VGS and the sense device in triode.
REFERENCE_NETS = [f"vngate ngate vss {VGS}", f"vpgate pgate vss {1.2 - VGS:g}", "vsense sense vss 0.05"]


def stand_in(folder, drains=(), missing=(), common="0.6", moved=()):
    """Write a channel holding every listed device at VGS and at VDS, or at drains[device] (V, an expression).

    The reference branch and start-up devices are placed as in vitsa_bias, the tap switches and
    inverters as in vitsa_fbnet and the compensation switches and their inverters as in vitsa_ota,
    with the nets of moved[device] ({net: other net}) changed; a device
    in missing is left out.
    """
    drains, moved = dict(drains), dict(moved)
    groups = {}
    for device in NMOS + PMOS:
        group, name = device.split(".")
        devices = groups.setdefault(group, [])
        if device in missing or device in START_UP_LINES:
            continue
        vds = drains.get(device, VDS)
        if device in NMOS:
            devices += [f"b{name} d{name} vss v = {vds}",
                        f"{name} d{name} gn vss vss sg13_lv_nmos w=4u l=1u ng=1"]
        else:
            devices += [f"b{name} d{name} vss v = 1.2 - ({vds})",
                        f"{name} d{name} gp sp sp sg13_lv_pmos w=4u l=1u ng=1"]

    for group, lines, nets in (("xfbnet", RANGE_LINES, NETWORK), ("xota", COMPENSATION_LINES, COMPENSATION),
                               ("xbias", START_UP_LINES, REFERENCE_NETS)):
        block, others = groups.setdefault(group, []), set()
        for device, words in lines.items():
            if device in missing:
                continue
            changes = moved.get(device, {})
            terminals = [changes.get(net, net) for net in words[1:5]]
            others |= set(changes.values())
            block.append(" ".join([words[0], *terminals, *words[5:]]))
        block += nets + [f"r{net} {net} vss 1meg" for net in sorted(others)]

    netlist = ["* Saturation margin stand-in for the vitsa channel, from the device lists of margins.sp"]
    for group, devices in groups.items():
        netlist += ["", f".subckt margins_{group} vdd vss inp inn gsel xp xn",
                    f"vgn gn vss {VGS}", f"vgp gp vss {1.2 - VGS:g}", "vsp sp vss 1.2", *devices]
        netlist += [f"r{node} {node} vss 1meg" for node in DUMMIES.get(group, [])]
        netlist.append(".ends")

    netlist += ["", ".subckt vitsa vdd vss inp inn vocm outp outn gsel"]
    netlist += [f"{group} vdd vss inp inn gsel xp xn margins_{group}" for group in groups]
    netlist += [f"r{node} {node} vss 1meg" for node in ("nbias", "pbias", "cmfb")]
    netlist += [f"bcommon common vss v = {common}",
                "boutp outp vss v = v(common) + 0.05",
                "boutn outn vss v = v(common) - 0.05",
                ".ends vitsa"]
    path = folder / "margins_channel.sp"
    path.write_text("\n".join(netlist) + "\n")
    return {"vitsa": path}


def margins(folder, params=None, **options):
    """The deck on the stand-in, then its post; returns the run, the post's status and its output."""
    folder.mkdir(exist_ok=True)
    run = run_deck(folder, "margins", stand_in(folder, **options), params=params, kit=True)
    (folder / "run.log").write_text(run.output)
    if run.returncode:
        return run, None, ""
    status, output = run_post(folder, POST, run)
    return run, status, output


def least(output):
    return re.search(r"^least margin: (\S+) at devices_(\S+)\.txt,", output, re.M).groups()


# EVERY TRANSISTOR
# The post lists the transistors from the simulated netlist, so a device added to a block is checked.

def test_every_transistor_but_the_start_up_is_checked(tmp_path):
    run, status, output = margins(tmp_path)
    assert status == 0, output
    assert len(NMOS) > 10 and len(PMOS) > 10
    assert "left out 8 range switches and 8 switch-drive devices" in output
    assert "left out 3 start-up devices on xdut.xbias.sense, beside a reference branch of 1 pieces" in output
    assert f"checked {len(NMOS) + len(PMOS)} transistors in each of 3 operating points" in output


def test_start_up_devices_are_in_the_bias():
    assert STARTUP <= channel_transistors("nmos") | channel_transistors("pmos")
    assert REFERENCE <= set(NMOS)
    assert set(START_UP_LINES) == REFERENCE | STARTUP


def test_range_devices_are_in_the_network():
    assert SWITCHES <= channel_transistors("pmos")
    assert DRIVERS <= channel_transistors("nmos") | channel_transistors("pmos")
    assert set(RANGE_LINES) == SWITCHES | DRIVERS


def test_compensation_switches_are_in_the_ota():
    assert COMPENSATION_SWITCHES <= channel_transistors("nmos")
    assert COMPENSATION_DRIVERS <= channel_transistors("nmos") | channel_transistors("pmos")
    assert set(COMPENSATION_LINES) == COMPENSATION_SWITCHES | COMPENSATION_DRIVERS


def test_missing_device_is_not_counted(tmp_path):
    run, status, output = margins(tmp_path, missing=[next(device for device in NMOS if device not in REFERENCE)])
    assert status == 0, output
    assert f"checked {len(NMOS) + len(PMOS) - 1} transistors" in output


# KNOWN ANSWERS

@pytest.mark.parametrize("probe", [NPROBE, PPROBE])
def test_drain_step_moves_the_margin(tmp_path, probe):
    low, _, low_output = margins(tmp_path / "low", drains={probe: 0.3})
    high, _, high_output = margins(tmp_path / "high", drains={probe: 0.4})
    assert least(low_output)[0] == least(high_output)[0] == f"xdut.{probe}"
    assert high.figures["worst_mv"] - low.figures["worst_mv"] == pytest.approx(100, abs=TOLERANCE_MV)


# The shunt carries 50 mV at range A's full scale of 500 A and 15.6 mV at range B's 156 A.
@pytest.mark.parametrize("gsel, drain, fraction", [
    (0, f"0.3 - {SHUNT}", "1"),
    (0, f"0.3 + 10*{SHUNT}", "-0.1"),
    (1, f"0.3 - {50 / 15.6:.8f}*{SHUNT}", "1"),
    (1, f"0.3 + {500 / 15.6:.8f}*{SHUNT}", "-0.1"),
])
def test_worst_over_the_rail_current(tmp_path, gsel, drain, fraction):
    params = {"gsel": gsel}
    steady, _, _ = margins(tmp_path / "steady", params, drains={NPROBE: 0.3})
    swept, _, output = margins(tmp_path / "swept", params, drains={NPROBE: drain})
    assert least(output) == (f"xdut.{NPROBE}", fraction)
    assert swept.figures["worst_mv"] - steady.figures["worst_mv"] == pytest.approx(-50, abs=TOLERANCE_MV)


@pytest.mark.parametrize("lower, higher", [(NPROBE, PPROBE), (PPROBE, NPROBE)])
def test_worst_over_the_devices(tmp_path, lower, higher):
    alone, _, _ = margins(tmp_path / "alone", drains={lower: 0.3})
    both, _, output = margins(tmp_path / "both", drains={lower: 0.3, higher: 0.45})
    assert least(output)[0] == f"xdut.{lower}"
    assert both.figures["worst_mv"] == pytest.approx(alone.figures["worst_mv"], abs=TOLERANCE_MV)


# RANGE DEVICES
# A switch off the tap nets is an ordinary device to the post, and carries no current, so it sets
# the least margin.

@pytest.mark.parametrize("gsel, switch", [(0, "xswap"), (1, "xswbp")])
def test_moved_switch_is_checked(tmp_path, gsel, switch):
    run, status, output = margins(tmp_path, {"gsel": gsel}, moved={f"xfbnet.{switch}": {"xp": "xq"}})
    assert status == 0, output
    assert "left out 7 range switches and 8 switch-drive devices" in output
    assert f"checked {len(NMOS) + len(PMOS) + 1} transistors" in output
    assert least(output)[0] == f"xdut.xfbnet.{switch}"
    assert run.figures["worst_mv"] < 0


@pytest.mark.parametrize("gsel, switch, net", [(0, "xswap", "zp"), (1, "xswbp", "zn")])
def test_moved_compensation_switch_is_checked(tmp_path, gsel, switch, net):
    run, status, output = margins(tmp_path, {"gsel": gsel}, moved={f"xota.{switch}": {net: "zq"}})
    assert status == 0, output
    assert "left out 7 range switches and 8 switch-drive devices" in output
    assert f"checked {len(NMOS) + len(PMOS) + 1} transistors" in output
    assert least(output)[0] == f"xdut.xota.{switch}"
    assert run.figures["worst_mv"] < 0


def test_moved_inverter_is_checked(tmp_path):
    run, status, output = margins(tmp_path, moved={"xfbnet.xinvbn": {"gsel": "other"}})
    assert status == 0, output
    assert "left out 8 range switches and 7 switch-drive devices" in output
    assert f"checked {len(NMOS) + len(PMOS) + 1} transistors" in output


# START-UP DEVICES
# A start-up device off the sense net is an ordinary device to the post.

def test_start_up_device_moved_off_sense_is_checked(tmp_path):
    run, status, output = margins(tmp_path, moved={"xbias.xm10": {"sense": "other"}})
    assert status == 0, output
    assert "left out 2 start-up devices" in output
    assert f"checked {len(NMOS) + len(PMOS) + 1} transistors" in output


# DEVICES NOT WHERE THE CHECK LOOKS

RANGE_LOST = "the range devices are not where the check looks"
START_UP_LOST = "the start-up circuit is not where the check looks"


# Either block's range devices are enough for the check to find some, so both blocks lose theirs.
COMPENSATION_OFF = {"xota.xswap": {"zp": "zq"}, "xota.xswbp": {"zn": "zq"},
                    "xota.xswan": {"zn": "zq"}, "xota.xswbn": {"zp": "zq"}}
INVERTERS_OFF = {"xota.xinvan": {"gsel": "other"}, "xota.xinvap": {"gsel": "other"},
                 "xota.xinvbn": {"rangea": "other"}, "xota.xinvbp": {"rangea": "other"}}


@pytest.mark.parametrize("missing, moved, message", [
    (SWITCHES | COMPENSATION_SWITCHES, {}, RANGE_LOST),
    ((), {"xfbnet.xswap": {"xp": "xq"}, "xfbnet.xswbp": {"xp": "xq"},
          "xfbnet.xswan": {"xn": "xr"}, "xfbnet.xswbn": {"xn": "xr"}, **COMPENSATION_OFF}, RANGE_LOST),
    ((), {"xfbnet.xswap": {"tp3": "pother"}, "xfbnet.xswbp": {"tp1": "pother"},
          "xfbnet.xswan": {"tn3": "nother"}, "xfbnet.xswbn": {"tn1": "nother"}, **COMPENSATION_OFF}, RANGE_LOST),
    (DRIVERS | COMPENSATION_DRIVERS, {}, RANGE_LOST),
    ((), {"xfbnet.xinvbn": {"gsel": "other"}, "xfbnet.xinvbp": {"gsel": "other"},
          "xfbnet.xinvan": {"selb": "other"}, "xfbnet.xinvap": {"selb": "other"}, **INVERTERS_OFF}, RANGE_LOST),
    (REFERENCE, {}, START_UP_LOST),
    ((), {"xbias.xm1": {"vss": "other"}}, START_UP_LOST),
    (("xbias.xm11",), {}, START_UP_LOST),
    ((), {"xbias.xm11": {"pgate": "pgte"}}, START_UP_LOST),
])
def test_devices_not_found_fail(tmp_path, missing, moved, message):
    run, status, output = margins(tmp_path, missing=missing, moved=moved)
    assert run.returncode == 0, run.output[-2000:]
    assert status == 1
    assert message in output
    assert "worst_mv" not in run.figures


# FAILURES

@pytest.mark.parametrize("common, status", [
    ("0.63", 0),
    ("0.68", 1),
    ("0.52", 1),
    (f"0.6 + 1.6*{SHUNT}", 1),  # 80 mV off at 500 A only
])
def test_common_mode_off_stops_the_deck(tmp_path, common, status):
    run, post_status, output = margins(tmp_path, common=common)
    assert run.returncode == status
    assert ("worst_mv" in run.figures) == (status == 0)
