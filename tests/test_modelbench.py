import math
import re
import subprocess
import sys

import numpy as np
import pytest

from deckrun import CASES, ROOT, command_environment, model_userinit
from measure import MeasureError, modelbench, modelfit

FREQ = np.logspace(2, 9, 281)  # 40 points a decade, as the benches sweep
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
CARD_KEYS = ("a0", "fp1", "fp2", "fz", "vos", "en", "fcorner")

# CONSTANTS AT 27 C
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMPERATURE = 300.15

# STAND-IN CHANNEL
# The OTA stand-in is tests/cases/model_ota.sp. Its outputs are ideal and its inputs draw no
# current, so the channel's closed-loop gain follows from the OTA gain and the resistors alone.
INPUT_FEED = 2000
FEEDBACK = 20000
TRACE = 1.0  # Ohm, each Kelvin trace in series with an input resistor
LEFT_ZERO = {"a0": 1000, "fp1": 50e3, "fp2": 20e6, "fz": -50e6, "offset": 0.5e-3,
             "noise_current": 4e-6, "noise_corner": 30e3}
RIGHT_ZERO = {"a0": 2000, "fp1": 20e3, "fp2": 30e6, "fz": 80e6, "offset": -0.3e-3,
              "noise_current": 2e-6, "noise_corner": 10e3}
COMMON_MODE_LOOP = {"cm_gain": 3, "sense_gain": 10, "sense_pole": 200e3, "sense_offset": 0}
CELLS = ["loop_bias.sp", "loop_cmfb.sp", "loop_fbnet.sp", "model_ota.sp"]


def single_pole(freq, pole):
    return 1 / (1 + 1j * freq / pole)


def second_order(freq, natural, q):
    x = 1j * freq / natural
    return 1 / (1 + x / q + x * x)


def second_order_bandwidth(natural, q):
    """Exact -3 dB frequency of second_order, the root of (1 - u)^2 + u/q^2 = 2 in u = (f/natural)^2."""
    middle = 2 - 1 / q ** 2
    return natural * math.sqrt((middle + math.sqrt(middle ** 2 + 4)) / 2)


# BANDWIDTH

@pytest.mark.parametrize("pole", [1e6, 3.3e3, 47e6])
def test_single_pole(pole):
    assert modelbench.bandwidth(FREQ, single_pole(FREQ, pole)) == pytest.approx(pole, rel=0.01)


def test_peaking():
    h = second_order(FREQ, 1e6, 2)
    assert np.abs(h).max() > 1.9  # about 6 dB of peaking
    expected = second_order_bandwidth(1e6, 2)
    assert modelbench.bandwidth(FREQ, h) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("h", [
    single_pole(FREQ, 3e9),
    (1 + 1j * FREQ / 1.25e6) / (1 + 1j * FREQ / 1e6),  # a shelf 1.9 dB down
], ids=["pole_above_sweep", "shelf"])
def test_never_down_3_db(h):
    with pytest.raises(MeasureError, match="stays within 3 dB"):
        modelbench.bandwidth(FREQ, h)


def test_no_gain_at_first_point():
    h = single_pole(FREQ, 1e6)
    h[0] = 0
    with pytest.raises(MeasureError, match="no gain"):
        modelbench.bandwidth(FREQ, h)


def test_down_at_first_point():
    """A sweep that starts a decade above the pole has no flat band to refer to."""
    with pytest.raises(MeasureError):
        modelbench.bandwidth(FREQ, single_pole(FREQ, 10))


@pytest.mark.parametrize("freq", [FREQ[:1], FREQ[::-1], np.concatenate(([0.0], FREQ[1:]))],
                         ids=["one_point", "falling", "zero_hz"])
def test_bad_sweep(freq):
    with pytest.raises(MeasureError, match="rising frequencies"):
        modelbench.bandwidth(freq, single_pole(freq, 1e6))


# ERROR AND OFFSET

@pytest.mark.parametrize("model, transistors, expected", [(5.5, 5.0, 10.0), (4.0, 5.0, -20.0)])
def test_error_sign(model, transistors, expected):
    assert modelbench.error_pct(model, transistors) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("model, transistors", [(0, 5e6), (5e6, 0), (-5e6, 5e6), (5e6, -5e6), (math.nan, 5e6)])
def test_error_needs_positive_bandwidths(model, transistors):
    with pytest.raises(MeasureError, match="must be positive"):
        modelbench.error_pct(model, transistors)


@pytest.mark.parametrize("vos", [0.5e-3, -0.3e-3])
def test_input_offset(vos):
    # In a loop of gain 90 the inputs hold 90/91 of the offset apart, against its sign.
    a0, vid = 1000, -vos * 90 / 91
    vod = a0 * (vid + vos)
    assert modelbench.input_offset(vod, vid, a0) == pytest.approx(vos, rel=1e-9)


@pytest.mark.parametrize("a0", [0, -1000])
def test_input_offset_needs_positive_gain(a0):
    with pytest.raises(MeasureError, match="not positive"):
        modelbench.input_offset(1e-3, 0, a0)


# MODEL CARD

def card_values(card):
    name, kind, *pairs = card.split()[1:]
    return name, kind, {key: float(value) for key, value in (pair.split("=") for pair in pairs)}


def test_model_card():
    figures = {"a0": 1234.5, "fp1": 40e3, "fp2": 150e6, "fz": -400e6, "vos": -0.25e-3,
               "en": 10.5e-9, "fcorner": 30e3, "misfit_db": 0.01}
    card = modelbench.model_card("vitsa_ota_fit", figures)
    assert card.startswith(".model ") and card.endswith("\n")
    name, kind, values = card_values(card)
    assert (name, kind) == ("vitsa_ota_fit", "vitsa_ota_model")
    assert sorted(values) == sorted(CARD_KEYS)
    for key in CARD_KEYS:
        assert values[key] == pytest.approx(figures[key], rel=1e-6), key


@pytest.mark.parametrize("missing", CARD_KEYS)
def test_model_card_missing(missing):
    figures = dict.fromkeys(CARD_KEYS, 1.0)
    del figures[missing]
    with pytest.raises(MeasureError, match=f"no fitted {missing}"):
        modelbench.model_card("vitsa_ota_fit", figures)


# END-TO-END RUNS

@pytest.fixture(scope="module")
def userinit(tmp_path_factory):
    """A .spiceinit folder as signoff sets it up, with the model compiled into it."""
    return model_userinit(tmp_path_factory.mktemp("userinit"))


def bench_environment(folder, userinit, channel, **changes):
    """Header and netlist of the stand-in channel in FOLDER, and the environment signoff would give."""
    values = {**channel, **COMMON_MODE_LOOP, "input_feed": INPUT_FEED, "feedback": FEEDBACK, **changes}
    header = f".temp 27\n.option reltol=1e-4\n.param vdd=1.2 vrail=0.9\n.include {CASES / 'ideal_kit.sp'}\n"
    netlist = ("".join(f".param {name}={value!r}\n" for name, value in values.items())
               + "".join(f".include {CASES / cell}\n" for cell in CELLS))
    return command_environment(folder, header, netlist, userinit)


def run_bench(environment):
    result = subprocess.run([sys.executable, "-m", "measure.modelbench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


def noise_density(noise_current):
    """Differential noise of the stand-in's two diodes, 2 (kT/q) sqrt(q/I)."""
    return 2 * BOLTZMANN * TEMPERATURE / CHARGE * math.sqrt(CHARGE / noise_current)


def closed_loop_bandwidth(a0, fp1, fp2, fz):
    """-3 dB frequency of the stand-in channel, by bisection on log frequency."""
    shunt = INPUT_FEED + TRACE
    beta = shunt / (shunt + FEEDBACK)

    def level(freq):
        gain = modelfit.evaluate(freq, a0, fp1, fp2, fz)
        return abs(gain * (1 - beta) / (1 + gain * beta))

    target = level(1.0) / math.sqrt(2)
    low, high = 3.0, 9.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if level(10 ** middle) > target else (low, middle)
    return 10 ** low


@pytest.mark.parametrize("channel", [LEFT_ZERO, RIGHT_ZERO], ids=["left_zero", "right_zero"])
def test_known_channel(tmp_path, userinit, channel):
    result, figures = run_bench(bench_environment(tmp_path, userinit, channel))
    assert result.returncode == 0, result.stderr
    assert figures["a0"] == pytest.approx(channel["a0"], rel=0.005)
    assert figures["fp1_khz"] == pytest.approx(channel["fp1"] / 1e3, rel=0.005)
    assert figures["fp2_mhz"] == pytest.approx(channel["fp2"] / 1e6, rel=0.005)
    assert figures["fz_mhz"] == pytest.approx(channel["fz"] / 1e6, rel=0.005)
    assert figures["vos_uv"] == pytest.approx(channel["offset"] * 1e6, abs=1)
    assert figures["en_nv"] == pytest.approx(noise_density(channel["noise_current"]) * 1e9, rel=0.01)
    assert figures["fcorner_khz"] == pytest.approx(channel["noise_corner"] / 1e3, rel=0.01)

    # The model is closed in the same channel and must give the same bandwidth. Its 10 Ohm
    # outputs against the 22 kOhm feedback path account for the few hundredths of a percent.
    bandwidth = closed_loop_bandwidth(channel["a0"], channel["fp1"], channel["fp2"], channel["fz"])
    assert figures["bw_transistor_mhz"] == pytest.approx(bandwidth / 1e6, rel=0.005)
    assert abs(figures["bw_error_pct"]) < 0.1

    card = (tmp_path / "run" / "model_parameters.spice").read_text()
    _, _, values = card_values(card)
    for key in ("fp1", "fp2", "fz"):
        assert values[key] == pytest.approx(channel[key], rel=0.005), key


# FAILED RUNS
# Each must exit non-zero with an error and print no figure.

@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_environment_not_set(tmp_path, userinit, name):
    environment = bench_environment(tmp_path, userinit, LEFT_ZERO)
    del environment[name]
    result, figures = run_bench(environment)
    assert result.returncode != 0 and not figures and result.stdout == ""
    assert f"{name} not set" in result.stderr


@pytest.mark.parametrize("a0, error", [(0, "no gain"), (-1000, "not positive")], ids=["dead", "reversed"])
def test_dead_channel(tmp_path, userinit, a0, error):
    result, figures = run_bench(bench_environment(tmp_path, userinit, LEFT_ZERO, a0=a0))
    assert result.returncode != 0 and not figures and result.stdout == ""
    assert error in result.stderr


@pytest.mark.parametrize("sense_offset", [0.04, 0.06, -0.06])
def test_operating_point(tmp_path, userinit, sense_offset):
    # The common-mode loop of gain 30 moves the outputs by 30/31 of the offset.
    moved = sense_offset * 30 / 31
    result, figures = run_bench(bench_environment(tmp_path, userinit, LEFT_ZERO, sense_offset=sense_offset))
    log = (tmp_path / "run" / "model_blocks.log").read_text()
    common = float(re.search(r"^operating point: output common mode (\S+) V$", log, re.M).group(1))
    assert common == pytest.approx(0.6 + moved, abs=0.002)
    if abs(moved) <= 0.05:
        assert result.returncode == 0, result.stderr
        assert "bw_error_pct" in figures
    else:
        assert result.returncode != 0 and not figures and result.stdout == ""
        assert "model_blocks: ngspice exited with 1" in result.stderr
        assert "output common mode out of range" in log
