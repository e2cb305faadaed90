import math
import tomllib

import numpy as np
import pytest

from deckrun import CASES, ROOT, run_deck, run_post
from measure import wrdata

LINEAR = {"vitsa": CASES / "linear_channel.sp"}
BOLTZMANN = 1.380649e-23


def linear(gain=10, offset=0, cm_zero=0, cm_full=0, supply_gain=0, rnoise=1):
    return dict(gain=gain, offset=offset, cm_zero=cm_zero, cm_full=cm_full,
                supply_gain=supply_gain, rnoise=rnoise)


# TRANSFER: GAIN, OFFSET AND COMMON MODE

@pytest.mark.parametrize("gain", [9.95, 5.0])
def test_transfer_gain(tmp_path, gain):
    run = run_deck(tmp_path, "transfer", LINEAR, linear(gain=gain))
    assert run.returncode == 0, run.output
    assert run.figures["gain_vv"] == pytest.approx(gain, rel=1e-4)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_transfer_offset_is_input_referred_with_its_sign(tmp_path, offset):
    run = run_deck(tmp_path, "transfer", LINEAR, linear(gain=9.95, offset=offset))
    assert run.figures["vos_mv"] == pytest.approx(1e3 * offset / 9.95, rel=1e-3)


@pytest.mark.parametrize("cm_zero, cm_full", [(0.003, 0.007), (0.007, 0.003), (-0.009, 0.002)])
def test_transfer_common_mode_takes_the_worst_end(tmp_path, cm_zero, cm_full):
    run = run_deck(tmp_path, "transfer", LINEAR, linear(cm_zero=cm_zero, cm_full=cm_full))
    assert run.figures["vcm_err_mv"] == pytest.approx(1e3 * max(abs(cm_zero), abs(cm_full)), rel=1e-3)


def test_transfer_dead_channel(tmp_path):
    run = run_deck(tmp_path, "transfer", LINEAR, linear(gain=0))
    assert run.figures["gain_vv"] == 0
    assert not math.isfinite(run.figures.get("vos_mv", math.inf)) or run.errors()


# PSRR

@pytest.mark.parametrize("supply_gain, expected", [(0.01, 60.0), (0.02, 53.98), (-0.01, 60.0)])
def test_psrr(tmp_path, supply_gain, expected):
    run = run_deck(tmp_path, "psrr", LINEAR, linear(supply_gain=supply_gain))
    assert run.returncode == 0, run.output
    assert run.figures["psrr_db"] == pytest.approx(expected, abs=0.02)


def test_psrr_dead_channel(tmp_path):
    run = run_deck(tmp_path, "psrr", LINEAR, linear(gain=0, supply_gain=0.01))
    assert not run.figures.get("psrr_db", -math.inf) > 0


# NOISE
# The 1 Ohm Kelvin traces add 0.18 nV/rtHz in quadrature, well inside the tolerance.

@pytest.mark.parametrize("rnoise", [10e3, 40e3])
def test_noise_density_and_total(tmp_path, rnoise):
    run = run_deck(tmp_path, "noise", LINEAR, linear(gain=9.95, rnoise=rnoise))
    assert run.returncode == 0, run.output
    density = math.sqrt(4 * BOLTZMANN * 300.15 * rnoise)
    assert "density taken at 1e+06 hz" in run.output.lower()
    assert run.figures["density_nv"] == pytest.approx(1e9 * density, rel=0.01)
    assert run.figures["total_uv"] == pytest.approx(1e6 * density * math.sqrt(2e6 - 1e3), rel=0.02)


@pytest.mark.parametrize("gain", [0, 2, 40])
def test_noise_wrong_gain_fails(tmp_path, gain):
    run = run_deck(tmp_path, "noise", LINEAR, linear(gain=gain, rnoise=10e3))
    assert run.returncode != 0
    assert "density_nv" not in run.figures


# RANGES OF THE STAIRCASE AND THE RANGE SWITCH
# The stand-in's gain follows gsel, so a deck or post that ignores the range is caught.

SWITCHED = {"vitsa": CASES / "switched_channel.sp"}
POSTS = {bench["name"]: bench.get("post") for bench in
         tomllib.loads((ROOT / "signoff" / "vitsa.toml").read_text())["bench"]}
SWITCH_SHUNT = 10e-3  # 100 A
STAIRCASE_B = [-15, 0, 30, 75, 120, 150]  # A
STAIRCASE_EDGES = [25e-6, 30e-6, 33e-6, 36e-6, 39e-6, 42e-6]


def switched(gain_a=10, gain_b=32, tau_a=100e-9, tau_b=100e-9, **params):
    return dict(gain_a=gain_a, gain_b=gain_b, tau_a=tau_a, tau_b=tau_b, **params)


def run_with_post(folder, bench, params):
    """The bench's deck on the switched stand-in, then its post as signoff runs it."""
    run = run_deck(folder, bench, SWITCHED, params)
    (folder / "run.log").write_text(run.output)
    if run.returncode:
        return run, None, ""
    status, output = run_post(folder, POSTS[bench], run)
    return run, status, output


@pytest.mark.parametrize("gsel, gain", [(0, 10), (1, 32)])
def test_channel_writes_the_range_gain(tmp_path, gsel, gain):
    run, status, output = run_with_post(tmp_path, "channel", switched(gsel=gsel))
    assert status == 0, output
    assert (tmp_path / "range.txt").read_text().strip() == f"gain = {gain}"
    assert run.figures["error_pct"] < 0.01


def test_channel_staircase_of_range_b(tmp_path):
    run, status, output = run_with_post(tmp_path, "channel", switched(gsel=1))
    assert status == 0, output
    time, (_, vshunt) = wrdata.read(tmp_path / "channel.txt", 2)
    settled = [np.interp(edge + 2e-6, time, vshunt) for edge in STAIRCASE_EDGES]
    assert np.array(settled) == pytest.approx(0.1e-3 * np.array(STAIRCASE_B), abs=1e-7)


@pytest.mark.parametrize("gsel, gain_a, gain_b", [(1, 10, 10), (0, 32, 32)])
def test_channel_judged_against_the_range_run(tmp_path, gsel, gain_a, gain_b):
    run, status, output = run_with_post(tmp_path, "channel", switched(gain_a, gain_b, gsel=gsel))
    assert status == 0, output
    top = 15e-3 if gsel else 50e-3  # shunt voltage of the range's top step
    assert run.figures["error_pct"] == pytest.approx(100 * 22 * top / 0.5, rel=0.01)


@pytest.mark.parametrize("gsel", [0.5, 2])
def test_channel_refuses_a_range_other_than_0_or_1(tmp_path, gsel):
    run, status, _ = run_with_post(tmp_path, "channel", switched(gsel=gsel))
    assert run.returncode != 0 and status is None
    assert not (tmp_path / "channel.txt").exists() and not (tmp_path / "range.txt").exists()


def test_range_switch_of_a_known_pole(tmp_path):
    run, status, output = run_with_post(tmp_path, "rangeswitch", switched())
    assert status == 0, output
    expected = 0.005 + 0.1 * math.log(22 * SWITCH_SHUNT / 2.5e-3)  # us, the edge's midpoint and the pole
    assert run.figures["up_us"] == pytest.approx(expected, abs=0.005)
    assert run.figures["down_us"] == pytest.approx(expected, abs=0.005)
    assert run.figures["step_up_mv"] == pytest.approx(220, rel=1e-3)
    assert run.figures["step_down_mv"] == pytest.approx(-220, rel=1e-3)


@pytest.mark.parametrize("tau_a, tau_b", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_range_switch_takes_the_later_edge(tmp_path, tau_a, tau_b):
    run, status, output = run_with_post(tmp_path, "rangeswitch", switched(tau_a=tau_a, tau_b=tau_b))
    assert status == 0, output
    slow = 0.005 + 0.3 * math.log(22 * SWITCH_SHUNT / 2.5e-3)
    assert run.figures["switch_us"] == pytest.approx(slow, abs=0.01)
    assert min(run.figures["up_us"], run.figures["down_us"]) < slow / 2


@pytest.mark.parametrize("gain_a, gain_b", [(10, 10), (32, 10), (10, 64)])
def test_range_switch_wrong_step_fails(tmp_path, gain_a, gain_b):
    run, status, output = run_with_post(tmp_path, "rangeswitch", switched(gain_a, gain_b))
    assert run.returncode == 0 and status != 0
    assert "output step is" in output and "switch_us" not in run.figures
