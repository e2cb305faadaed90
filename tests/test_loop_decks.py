import math
import os
import re
import shlex
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from deckrun import CASES, ROOT, run_deck
from measure import wrdata

CELLS = {cell: CASES / f"loop_{cell.removeprefix('vitsa_')}.sp"
         for cell in ("vitsa_bias", "vitsa_ota", "vitsa_cmfb", "vitsa_fbnet")}
CELLS["vitsa"] = ROOT / "circuits" / "vitsa.sp"  # for the wire loads between blocks
POST = {bench["name"]: bench.get("post", "")
        for bench in tomllib.loads((ROOT / "signoff" / "vitsa.toml").read_text())["bench"]}
TWO_PI = 2 * math.pi
OPERATING_POINT = re.compile(r"^operating point: output common mode (\S+) V$", re.M)
PAIR = re.compile(r"^input pair: (\d+) devices, least margin (\S+) V \((\S+)\), current (\S+) A$", re.M)

# FIXTURE SEEN BY THE LOOPS
TRACE = 1.0  # Ohm, each Kelvin trace in series with an input resistor
ADC_CAP = 2.004e-12  # cap_cmim 36.5 um square at cap_typ, area and perimeter
SWEEP_START = 100.0  # Hz, both benches

# STAND-IN NETWORK
# The OTA input and common-mode output resistances are close to what they face, so the voltage
# injection alone would read 1.81 T (differential) and 1.22 T (common mode).
INPUT_FEED = 100
FEEDBACK = 400
INPUT_RESISTANCE = 100  # OTA input to ground, against 81 Ohm of network at xp
OUTPUT_RESISTANCE = 100  # common mode only, against a 450 Ohm load
SENSE_GAIN = 10

# STAND-IN LOOPS
LOOP = 1000
POLES = (1e3, 4e6, 1e12)  # the third far out, so the loop has two poles
CM_LOOP = 30
CM_POLES = (200e3, 20e6)  # the sampling capacitors add a third near 1 GHz


def parallel(a, b):
    return a * b / (a + b)


def feedback_factor():
    """Differential return from the outputs to the OTA inputs, loaded by the OTA input."""
    shunt = parallel(INPUT_FEED + TRACE, INPUT_RESISTANCE)
    return shunt / (FEEDBACK + shunt)


def common_mode_load():
    return FEEDBACK + parallel(INPUT_FEED + TRACE, INPUT_RESISTANCE)


def common_mode_division():
    return common_mode_load() / (common_mode_load() + OUTPUT_RESISTANCE)


def adc_pole():
    return 1 / (TWO_PI * parallel(common_mode_load(), OUTPUT_RESISTANCE) * ADC_CAP)


def stand_in(loop=LOOP, poles=POLES, cm_loop=CM_LOOP, cm_poles=CM_POLES, **changes):
    """Parameters for the loop_*.sp cells, given the differential and common-mode loop gains at DC."""
    values = {
        "input_feed": INPUT_FEED, "feedback": FEEDBACK,
        "input_resistance": INPUT_RESISTANCE, "output_resistance": OUTPUT_RESISTANCE,
        "diff_gain": loop / feedback_factor(),
        "diff_pole1": poles[0], "diff_pole2": poles[1], "diff_pole3": poles[2],
        "sense_gain": SENSE_GAIN, "sense_pole": cm_poles[0], "sense_offset": 0,
        "cm_gain": cm_loop / (SENSE_GAIN * common_mode_division()), "cm_pole": cm_poles[1],
        "tail_current": 200e-6, "pair_drain": 1.2,
    }
    values.update(changes)
    return values


def exact(t0, poles):
    """Margin and crossover of t0 over a product of real poles, by bisection on log frequency."""
    def gain(freq):
        return t0 / math.prod(math.hypot(1, freq / pole) for pole in poles)

    low, high = 0.0, 13.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if gain(10 ** middle) > 1 else (low, middle)
    fc = 10 ** low
    return 180 - sum(math.degrees(math.atan(fc / pole)) for pole in poles), fc


def start_gain_db(t0, poles):
    """|T| at the first point of the sweep, where measure.loop reads t0_db."""
    return 20 * math.log10(t0 / math.prod(math.hypot(1, SWEEP_START / pole) for pole in poles))


# RUNS

def simulate(folder, bench, **options):
    run = run_deck(folder, bench, CELLS, stand_in(**options), kit=True)
    (folder / "run.log").write_text(run.output)
    return run


def post(folder, bench):
    """The bench's sign-off post commands, stopping at the first that fails."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    figures = {}
    for command in POST[bench].split("&&"):
        argv = shlex.split(command)
        if argv[0] == "python3":
            argv[0] = sys.executable
        result = subprocess.run(argv, cwd=ROOT, env=environment, capture_output=True, text=True)
        if result.returncode:
            return result.returncode, figures, result.stderr
        figures.update((name, float(value)) for name, value in
                       (line.split(" = ") for line in result.stdout.splitlines() if " = " in line))
    return 0, figures, ""


def operating_point(run):
    return float(OPERATING_POINT.search(run.output).group(1))


def check_loop(folder, bench, expected, **options):
    """Run a loop bench on a stand-in of known (gain, poles) and compare its figures with the exact ones."""
    gain, poles = expected
    run = simulate(folder, bench, **options)
    assert run.returncode == 0, run.output
    status, figures, error = post(folder, bench)
    assert status == 0, error

    margin, fc = exact(gain, poles)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=0.001)
    assert figures["t0_db"] == pytest.approx(start_gain_db(gain, poles), abs=0.01)
    return figures


# DIFFERENTIAL LOOP OF KNOWN GAIN

@pytest.mark.parametrize("loop, poles", [
    (LOOP, POLES),
    (2 * LOOP, POLES),
    (LOOP, (1e3, 1.5e6, 1e12)),
])
def test_differential_loop(tmp_path, loop, poles):
    check_loop(tmp_path, "loop", (loop, poles), loop=loop, poles=poles)


def test_differential_loop_doubled(tmp_path):
    single, double = tmp_path / "single", tmp_path / "double"
    results = []
    for folder, loop in ((single, LOOP), (double, 2 * LOOP)):
        folder.mkdir()
        assert simulate(folder, "loop", loop=loop).returncode == 0
        status, figures, error = post(folder, "loop")
        assert status == 0, error
        results.append(figures)

    (margin_single, fc_single), (margin_double, fc_double) = exact(LOOP, POLES), exact(2 * LOOP, POLES)
    assert results[1]["t0_db"] - results[0]["t0_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert results[1]["fc_mhz"] / results[0]["fc_mhz"] == pytest.approx(fc_double / fc_single, rel=0.001)
    assert results[0]["pm_deg"] - results[1]["pm_deg"] == pytest.approx(margin_single - margin_double,
                                                                         abs=0.05)


# UNSTABLE AND POSITIVE LOOPS

def test_three_pole_loop_rejected(tmp_path):
    poles = (1e3, 300e3, 300e3)
    margin, fc = exact(LOOP, poles)
    assert -20 < margin < -5
    run = simulate(tmp_path, "loop", poles=poles)
    assert run.returncode == 0, run.output

    # The written phase wraps to about +167 deg at crossover, so only an unwrapped reading fails.
    freq, (loop,) = wrdata.read(tmp_path / "loop.txt", 1, "complex")
    near = np.argmin(abs(np.log(freq / fc)))
    assert math.degrees(np.angle(loop[near])) > 150

    status, figures, error = post(tmp_path, "loop")
    assert status != 0 and not figures
    reported = float(re.search(r"margin of (\S+) deg", error).group(1))
    assert reported == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("bench, change", [
    ("loop", {"loop": -LOOP}),
    ("cmloop", {"cm_loop": -CM_LOOP}),
])
def test_positive_feedback_rejected(tmp_path, bench, change):
    run = simulate(tmp_path, bench, **change)
    assert run.returncode == 0, run.output
    status, figures, error = post(tmp_path, bench)
    assert status != 0 and not figures
    assert "positive" in error


# OPERATING POINT CHECKS
# Each reading is taken once just inside and once outside its limit. The deck checks the output
# common mode itself, and its first post command the input pair, found by its nets.

@pytest.mark.parametrize("bench", ["loop", "cmloop"])
@pytest.mark.parametrize("change", [{"sense_offset": 0.04}, {"sense_offset": 0.06}, {"sense_offset": -0.06}])
def test_common_mode_check(tmp_path, bench, change):
    run = simulate(tmp_path, bench, **change)
    offset = change["sense_offset"]
    common = operating_point(run)
    assert common == pytest.approx(0.6 + offset * CM_LOOP / (1 + CM_LOOP), abs=0.002)
    if abs(common - 0.6) <= 0.05:
        assert run.returncode == 0, run.output
        assert (tmp_path / "loop.txt").exists()
    else:
        assert run.returncode != 0
        assert "operating point out of range" in run.output
        assert not (tmp_path / "loop.txt").exists()
        assert not (tmp_path / "cmstep.txt").exists()


@pytest.mark.parametrize("bench", ["loop", "cmloop"])
@pytest.mark.parametrize("change, error", [
    ({}, None),
    ({"pair_drain": 0.8}, None),
    ({"pair_drain": 0.6}, "saturation margin"),
    ({"tail_current": 130e-6}, None),
    ({"tail_current": 70e-6}, "the pair carries"),
])
def test_input_pair_check(tmp_path, bench, change, error):
    run = simulate(tmp_path, bench, **change)
    assert run.returncode == 0, run.output
    status, figures, message = post(tmp_path, bench)
    found = PAIR.search(subprocess.run(
        [sys.executable, "-m", "measure.devices", "pair", "netlist.txt", "devices.txt",
         "xota.tail", "xota.foldp", "xota.foldn", "--current", "0"],
        cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True).stdout)
    count, margin, device, current = int(found[1]), float(found[2]), found[3], float(found[4])
    assert (count, device) == (1, "xota.xm1p")
    assert current == pytest.approx(change.get("tail_current", 200e-6), rel=0.25)  # the mirror runs 8 to 20% high
    if error is None:
        assert status == 0, message
        assert margin >= 0.05 and "pm_deg" in figures
    else:
        assert status != 0 and not figures
        assert error in message


@pytest.mark.parametrize("bench", ["loop", "cmloop"])
def test_input_pair_not_found(tmp_path, bench):
    """An OTA whose pair sits on other nets, as a renamed extraction would, gives no figure."""
    moved = tmp_path / "loop_ota.sp"
    moved.write_text(CELLS["vitsa_ota"].read_text().replace("xm1p foldp pairgate tail", "xm1p foldp pairgate source"))
    run = run_deck(tmp_path, bench, {**CELLS, "vitsa_ota": moved}, stand_in(), kit=True)
    (tmp_path / "run.log").write_text(run.output)
    assert run.returncode == 0, run.output
    status, figures, message = post(tmp_path, bench)
    assert status != 0 and not figures
    assert "no transistor between xota.tail and xota.foldp, xota.foldn" in message


# COMMON-MODE LOOP OF KNOWN GAIN

@pytest.mark.parametrize("cm_loop", [CM_LOOP, 2 * CM_LOOP])
def test_common_mode_loop(tmp_path, cm_loop):
    poles = (*CM_POLES, adc_pole())
    figures = check_loop(tmp_path, "cmloop", (cm_loop, poles), cm_loop=cm_loop)

    # The output follows the 10 mV vocm step by T0/(1 + T0).
    assert figures["step_mv"] == pytest.approx(10 * cm_loop / (1 + cm_loop), abs=0.002)
