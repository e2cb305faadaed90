import os
import re
import shlex
import subprocess
import sys
import tomllib

import pytest

from deckrun import ROOT, run_deck

POST = next(bench["post"] for bench in tomllib.loads((ROOT / "signoff" / "vitsa.toml").read_text())["bench"]
            if bench["name"] == "margins")
VGS = 0.6  # every device, so every NMOS shares one VDSsat and every PMOS another
VDS = 0.9  # every device but the probes
SHUNT = "(v(inp) - v(inn))"  # 50 mV at 500 A
TOLERANCE_MV = 0.1  # VDSsat moves by under 0.01 mV for 100 mV of VDS at this bias
DUMMIES = {"xbias": ["ngate", "pgate", "rsrc", "sense"], "xota": ["d1p", "d1n"]}  # inner nodes of the nodeset


# DEVICE LISTS
STARTUP = {"xbias.xm9", "xbias.xm10", "xbias.xm11"}  # left out by the post, see the bench's comment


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


NMOS = sorted(channel_transistors("nmos") - STARTUP)
PMOS = sorted(channel_transistors("pmos") - STARTUP)
NPROBE = NMOS[len(NMOS) // 2]
PPROBE = PMOS[len(PMOS) // 2]


def stand_in(folder, drains=(), missing=(), common="0.6"):
    """Write a channel holding every listed device at VGS and at VDS, or at drains[device] (V, an expression)."""
    drains = dict(drains)
    groups = {}
    for device in NMOS + PMOS:
        group, name = device.split(".")
        devices = groups.setdefault(group, [])
        if device in missing:
            continue
        vds = drains.get(device, VDS)
        if device in NMOS:
            devices += [f"b{name} d{name} vss v = {vds}",
                        f"{name} d{name} gn vss vss sg13_lv_nmos w=4u l=1u ng=1"]
        else:
            devices += [f"b{name} d{name} vss v = 1.2 - ({vds})",
                        f"{name} d{name} gp sp sp sg13_lv_pmos w=4u l=1u ng=1"]

    netlist = ["* Saturation margin stand-in for the vitsa channel, from the device lists of margins.sp"]
    for group, devices in groups.items():
        netlist += ["", f".subckt margins_{group} vss inp inn",
                    f"vgn gn vss {VGS}", f"vgp gp vss {1.2 - VGS:g}", "vsp sp vss 1.2", *devices]
        netlist += [f"r{node} {node} vss 1meg" for node in DUMMIES.get(group, [])]
        netlist.append(".ends")

    netlist += ["", ".subckt vitsa vdd vss inp inn vocm outp outn gsel"]
    netlist += [f"{group} vss inp inn margins_{group}" for group in groups]
    netlist += [f"r{node} {node} vss 1meg" for node in ("nbias", "pbias", "cmfb")]
    netlist += [f"bcommon common vss v = {common}",
                "boutp outp vss v = v(common) + 0.05",
                "boutn outn vss v = v(common) - 0.05",
                ".ends vitsa"]
    path = folder / "margins_channel.sp"
    path.write_text("\n".join(netlist) + "\n")
    return {"vitsa": path}


def margins(folder, **options):
    """The deck on the stand-in, then its post; returns the run, the post's status and its output."""
    folder.mkdir(exist_ok=True)
    run = run_deck(folder, "margins", stand_in(folder, **options), kit=True)
    (folder / "run.log").write_text(run.output)
    if run.returncode:
        return run, None, ""
    argv = shlex.split(POST)
    argv[0] = sys.executable
    result = subprocess.run(argv, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True)
    run.figures.update((name, float(value)) for name, value in
                       re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return run, result.returncode, result.stdout + result.stderr


def least(output):
    return re.search(r"^least margin: (\S+) at devices_(\S+)\.txt,", output, re.M).groups()


# EVERY TRANSISTOR
# The post lists the transistors from the simulated netlist, so a device added to a block is checked.

def test_every_transistor_but_the_start_up_is_checked(tmp_path):
    run, status, output = margins(tmp_path)
    assert status == 0, output
    assert len(NMOS) > 10 and len(PMOS) > 10
    assert f"checked {len(NMOS) + len(PMOS)} transistors in each of 3 operating points" in output


def test_start_up_devices_are_in_the_bias():
    assert STARTUP <= channel_transistors("nmos") | channel_transistors("pmos")


def test_missing_device_is_not_counted(tmp_path):
    run, status, output = margins(tmp_path, missing=[NMOS[0]])
    assert status == 0, output
    assert f"checked {len(NMOS) + len(PMOS) - 1} transistors" in output


# KNOWN ANSWERS

@pytest.mark.parametrize("probe", [NPROBE, PPROBE])
def test_drain_step_moves_the_margin(tmp_path, probe):
    low, _, low_output = margins(tmp_path / "low", drains={probe: 0.3})
    high, _, high_output = margins(tmp_path / "high", drains={probe: 0.4})
    assert least(low_output)[0] == least(high_output)[0] == f"xdut.{probe}"
    assert high.figures["worst_mv"] - low.figures["worst_mv"] == pytest.approx(100, abs=TOLERANCE_MV)


@pytest.mark.parametrize("drain, current", [(f"0.3 - {SHUNT}", "500"), (f"0.3 + 10*{SHUNT}", "-50")])
def test_worst_over_the_rail_current(tmp_path, drain, current):
    steady, _, _ = margins(tmp_path / "steady", drains={NPROBE: 0.3})
    swept, _, output = margins(tmp_path / "swept", drains={NPROBE: drain})
    assert least(output) == (f"xdut.{NPROBE}", current)
    assert swept.figures["worst_mv"] - steady.figures["worst_mv"] == pytest.approx(-50, abs=TOLERANCE_MV)


@pytest.mark.parametrize("lower, higher", [(NPROBE, PPROBE), (PPROBE, NPROBE)])
def test_worst_over_the_devices(tmp_path, lower, higher):
    alone, _, _ = margins(tmp_path / "alone", drains={lower: 0.3})
    both, _, output = margins(tmp_path / "both", drains={lower: 0.3, higher: 0.45})
    assert least(output)[0] == f"xdut.{lower}"
    assert both.figures["worst_mv"] == pytest.approx(alone.figures["worst_mv"], abs=TOLERANCE_MV)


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
