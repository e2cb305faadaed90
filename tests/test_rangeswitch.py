import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, rangeswitch

ROOT = Path(__file__).resolve().parent.parent
TIME = np.arange(0, 12e-6 + 1e-10, 2e-9)
EDGES = [2e-6, 7e-6]
SHUNT = 10e-3  # 100 A
BAND = 2.5e-3


def switch(tau_up=100e-9, tau_down=100e-9, gain_low=10.0, gain_high=32.0, shunt=SHUNT):
    """vod of a first-order channel whose gain goes to gain_high at the first edge and back."""
    vod = np.full(TIME.shape, gain_low * shunt)
    up = (TIME >= EDGES[0]) & (TIME < EDGES[1])
    down = TIME >= EDGES[1]
    step = (gain_high - gain_low) * shunt
    vod[up] += step * (1 - np.exp(-(TIME[up] - EDGES[0]) / tau_up))
    top = gain_low * shunt + step * (1 - math.exp(-(EDGES[1] - EDGES[0]) / tau_up))
    vod[down] = gain_low * shunt + (top - gain_low * shunt) * np.exp(-(TIME[down] - EDGES[1]) / tau_down)
    return vod, np.full(TIME.shape, shunt)


def settled(tau, step=22 * SHUNT):
    return tau * math.log(step / BAND)


def write(path, scale, *vectors):
    with open(path, "w") as out:
        for i, point in enumerate(scale):
            out.write("".join(f" {point:.8e}  {vector[i]:.8e} " for vector in vectors) + "\n")
    return path


def run_cli(folder, *options, gains="10,32"):
    (folder / "run.log").write_text("Circuit: range switch\nNo. of Data Rows : 6001\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.rangeswitch", "switch.txt",
                           "--edges", "2e-6,7e-6", "--gains", gains, *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


# KNOWN SWITCHES

def test_first_order_both_ways():
    results, step = rangeswitch.switch_times(TIME, *switch(), EDGES, (10, 32))
    assert step == pytest.approx(0.22)
    (up, step_up), (down, step_down) = results
    assert up == pytest.approx(settled(100e-9), rel=0.01)
    assert down == pytest.approx(settled(100e-9), rel=0.01)
    assert step_up == pytest.approx(0.22, rel=1e-3) and step_down == pytest.approx(-0.22, rel=1e-3)


def test_time_scales_with_tau():
    fast = rangeswitch.switch_times(TIME, *switch(50e-9, 50e-9), EDGES, (10, 32))[0]
    slow = rangeswitch.switch_times(TIME, *switch(100e-9, 100e-9), EDGES, (10, 32))[0]
    assert slow[0][0] / fast[0][0] == pytest.approx(2, rel=0.01)


def test_band_in_volts_not_of_the_step():
    # The same channel at half the shunt voltage has half the step and ln(2) tau less to settle.
    full = rangeswitch.switch_times(TIME, *switch(), EDGES, (10, 32))[0][0][0]
    half = rangeswitch.switch_times(TIME, *switch(shunt=SHUNT / 2), EDGES, (10, 32))[0][0][0]
    assert full - half == pytest.approx(100e-9 * math.log(2), rel=0.02)


@pytest.mark.parametrize("tau_up, tau_down", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_later_edge_sets_the_figure(tmp_path, tau_up, tau_down):
    write(tmp_path / "switch.txt", TIME, *switch(tau_up, tau_down))
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["switch_us"]) == pytest.approx(settled(300e-9) * 1e6, rel=0.01)
    assert float(figures["up_us"]) == pytest.approx(settled(tau_up) * 1e6, rel=0.01)
    assert float(figures["down_us"]) == pytest.approx(settled(tau_down) * 1e6, rel=0.01)
    assert list(figures) == ["up_us", "down_us", "switch_us", "step_up_mv", "step_down_mv"]


# DEAD, RAILED AND WRONG SWITCHES

@pytest.mark.parametrize("vod, message", [
    (switch(gain_high=10.0)[0], "edge at 2e-06 s: output step is"),           # switch never moves
    (switch(gain_high=64.0)[0], "edge at 2e-06 s: output step is"),           # railed or twice the step
    (switch(gain_low=32.0, gain_high=10.0)[0], "edge at 2e-06 s: output step is"),  # ranges swapped
    (switch(gain_high=32.0 * 1.04)[0], "edge at 2e-06 s: output step is"),    # 5% off
    (switch(tau_down=2e-6)[0], "edge at 7e-06 s: output still moves"),       # not settled by the end
])
def test_wrong_switch_rejected(vod, message):
    with pytest.raises(MeasureError, match=message):
        rangeswitch.switch_times(TIME, vod, np.full(TIME.shape, SHUNT), EDGES, (10, 32))


def test_stuck_in_the_high_range():
    vod, vshunt = switch()
    vod[TIME >= EDGES[1]] = vod[np.flatnonzero(TIME < EDGES[1])[-1]]
    with pytest.raises(MeasureError, match="edge at 7e-06 s"):
        rangeswitch.switch_times(TIME, vod, vshunt, EDGES, (10, 32))


@pytest.mark.parametrize("shunt, message", [
    (np.where(TIME < 5e-6, SHUNT, 1.1 * SHUNT), "not steady"),
    (np.full(TIME.shape, -SHUNT), "expected a positive one"),
    (np.zeros(TIME.shape), "expected a positive one"),
])
def test_rail_current_must_be_steady_and_positive(shunt, message):
    with pytest.raises(MeasureError, match=message):
        rangeswitch.switch_times(TIME, switch()[0], shunt, EDGES, (10, 32))


@pytest.mark.parametrize("edges, gains, message", [
    ([7e-6, 2e-6], (10, 32), "two rising times"),
    ([2e-6], (10, 32), "two rising times"),
    ([2e-6, 7e-6, 9e-6], (10, 32), "two rising times"),
    (EDGES, (32, 10), "rising order"),
    (EDGES, (0, 32), "positive"),
    (EDGES, (10, float("nan")), "finite"),
    ([2e-6, 13e-6], (10, 32), "not inside the record"),
    ([0.0, 7e-6], (10, 32), "not inside the record"),
])
def test_bad_settings(edges, gains, message):
    with pytest.raises(MeasureError, match=message):
        rangeswitch.switch_times(TIME, *switch(), edges, gains)


# INPUT ERRORS

def test_missing_file(tmp_path):
    result = run_cli(tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("text", ["", " 0 0 \n 1e-9 0.1 \n", " 0 0 0 0.01 \n 1e-9 x 1e-9 0.01 \n"])
def test_garbled_file(tmp_path, text):
    (tmp_path / "switch.txt").write_text(text)
    result = run_cli(tmp_path)
    assert result.returncode != 0 and "switch.txt" in result.stderr
    assert result.stdout == ""


def test_one_gain(tmp_path):
    write(tmp_path / "switch.txt", TIME, *switch())
    result = run_cli(tmp_path, gains="32")
    assert result.returncode != 0 and "two gains" in result.stderr


def test_failed_op_in_log(tmp_path, capsys, monkeypatch):
    write(tmp_path / "switch.txt", TIME, *switch())
    (tmp_path / "run.log").write_text((ROOT / "tests" / "cases" / "failed_op.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rangeswitch.main(["switch.txt", "--edges", "2e-6,7e-6", "--gains", "10,32"]) == 1
    assert capsys.readouterr().out == ""
