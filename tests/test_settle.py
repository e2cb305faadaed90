import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, settle

ROOT = Path(__file__).resolve().parent.parent
T_STEP = 200e-9
TIME = np.arange(0, 1400e-9, 0.2e-9)
START = -0.1  # vod before the step


def write(path, scale, vector):
    with open(path, "w") as out:
        for point, value in zip(scale, vector):
            out.write(f" {point:.8e}  {value:.8e} \n")
    return path


def first_order(tau, step=0.2, start=T_STEP):
    elapsed = np.clip(TIME - start, 0, None)
    return START + step * (1 - np.exp(-elapsed / tau))


def second_order_error(elapsed, zeta=0.4, fn=10e6):
    """Normalised distance from the final value of an underdamped step."""
    wn = 2 * math.pi * fn
    wd = wn * math.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * wn * elapsed)
    return -decay * (np.cos(wd * elapsed) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * elapsed))


def second_order(step=0.2):
    elapsed = np.clip(TIME - T_STEP, 0, None)
    return START + step * (1 + second_order_error(elapsed))


def last_exit(band=0.005):
    """Last time the analytic underdamped step leaves the band, by a fine scan and bisection."""
    elapsed = np.arange(0, 1e-6, 1e-12)
    outside = np.flatnonzero(np.abs(second_order_error(elapsed)) > band)[-1]
    low, high = elapsed[outside], elapsed[outside + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(second_order_error(middle)) > band:
            low = middle
        else:
            high = middle
    return low


def run_cli(folder, name, *options):
    (folder / "run.log").write_text("Circuit: settle\nNo. of Data Rows : 7000\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.settle", name, "--t-step", str(T_STEP),
                           *options], cwd=ROOT, env=environment, capture_output=True, text=True)


# KNOWN STEPS

def test_first_order():
    tau = 20e-9
    result = settle.analyse(TIME, first_order(tau), T_STEP)
    assert result["settle_ns"] == pytest.approx(math.log(1 / 0.005) * tau * 1e9, rel=0.01)
    assert result["step_mv"] == pytest.approx(200, abs=0.01)


def test_first_order_time_scales_with_tau():
    fast = settle.analyse(TIME, first_order(10e-9), T_STEP)["settle_ns"]
    slow = settle.analyse(TIME, first_order(20e-9), T_STEP)["settle_ns"]
    assert slow / fast == pytest.approx(2, rel=0.01)


def test_second_order_last_crossing():
    result = settle.analyse(TIME, second_order(), T_STEP)
    assert result["settle_ns"] == pytest.approx(last_exit() * 1e9, abs=0.5)


def test_negative_step():
    result = settle.analyse(TIME, first_order(20e-9, step=-0.2), T_STEP, step=-0.2)
    assert result["step_mv"] == pytest.approx(-200, abs=0.01)
    assert result["settle_ns"] == pytest.approx(math.log(1 / 0.005) * 20, rel=0.01)


def test_band_in_volts():
    tau = 20e-9
    result = settle.analyse(TIME, first_order(tau), T_STEP, band_volts=2.5e-3)
    assert result["settle_ns"] == pytest.approx(math.log(0.2 / 2.5e-3) * tau * 1e9, rel=0.01)


@pytest.mark.parametrize("step", [0.2, -0.2])
def test_band_in_volts_does_not_follow_the_step(step):
    small = settle.analyse(TIME, first_order(20e-9, step=step / 2), T_STEP, step=step / 2,
                           band_volts=1e-3)["settle_ns"]
    large = settle.analyse(TIME, first_order(20e-9, step=step), T_STEP, step=step,
                           band_volts=1e-3)["settle_ns"]
    assert large - small == pytest.approx(math.log(2) * 20, rel=0.01)


@pytest.mark.parametrize("band_volts", [0.0, -1e-3, float("nan")])
def test_bad_band_in_volts(band_volts):
    with pytest.raises(MeasureError, match="must be finite|positive"):
        settle.analyse(TIME, first_order(20e-9), T_STEP, band_volts=band_volts)


def test_band_in_volts_from_file(tmp_path):
    write(tmp_path / "settle.txt", TIME, first_order(20e-9))
    result = run_cli(tmp_path, "settle.txt", "--band-volts", "2.5e-3")
    assert result.returncode == 0, result.stderr
    settled = float(result.stdout.splitlines()[0].split(" = ")[1])
    assert settled == pytest.approx(math.log(0.2 / 2.5e-3) * 20, rel=0.01)


def test_band_given_twice(tmp_path):
    write(tmp_path / "settle.txt", TIME, first_order(20e-9))
    result = run_cli(tmp_path, "settle.txt", "--band", "0.005", "--band-volts", "2.5e-3")
    assert result.returncode != 0 and "not allowed with" in result.stderr
    assert result.stdout == ""


def test_from_file(tmp_path):
    write(tmp_path / "settle.txt", TIME, first_order(20e-9))
    result = run_cli(tmp_path, "settle.txt", "--step", "0.2", "--hold", "100e-9")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["settle_ns", "step_mv"]


# DEAD, RAILED AND WRONG STEPS

@pytest.mark.parametrize("vod, step", [
    (np.full(TIME.shape, START), 0.2),        # dead channel
    (first_order(5e-9, step=0.6), 0.2),       # railed at 600 mV
    (first_order(20e-9, step=-0.2), 0.2),     # wrong sign
    (first_order(20e-9, step=0.1), 0.2),      # half the step
    (first_order(20e-9, step=0.2), 0.1),      # twice the step
])
def test_wrong_step_rejected(vod, step):
    with pytest.raises(MeasureError, match="output step is"):
        settle.analyse(TIME, vod, T_STEP, step=step)


def test_still_moving():
    with pytest.raises(MeasureError, match="still moves"):
        settle.analyse(TIME, first_order(300e-9), T_STEP)


def test_step_earlier_than_given():
    # The step lands in the last 1% of the initial window, so its size still passes.
    with pytest.raises(MeasureError, match="inside the band already"):
        settle.analyse(TIME, first_order(0.05e-9, start=T_STEP - 0.6e-9), T_STEP)


@pytest.mark.parametrize("options, message", [
    ({"step": 0.0}, "the step not zero"),
    ({"step": float("nan")}, "must be finite"),
    ({"reach": float("nan")}, "must be finite"),
    ({"band": 0.0}, "band, hold and before positive"),
    ({"hold": -1e-9}, "band, hold and before positive"),
    ({"hold": 1300e-9}, "reaches back to the step"),
    ({"before": 300e-9}, "not inside the record"),
])
def test_bad_arguments(options, message):
    with pytest.raises(MeasureError, match=message):
        settle.analyse(TIME, first_order(20e-9), T_STEP, **options)


# INPUT ERRORS

def test_missing_file(tmp_path):
    result = run_cli(tmp_path, "absent.txt")
    assert result.returncode != 0 and "cannot read" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("text", ["", " 0 0 \n 1e-9 0.1 0.2 \n", " 0 0 \n 1e-9 -- \n"])
def test_bad_file(tmp_path, capsys, monkeypatch, text):
    (tmp_path / "settle.txt").write_text(text)
    (tmp_path / "run.log").write_text("Circuit: settle\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["settle.txt", "--t-step", "200e-9"]) == 1
    assert capsys.readouterr().out == ""


def test_failed_op_in_log(tmp_path, capsys, monkeypatch):
    write(tmp_path / "settle.txt", TIME, first_order(20e-9))
    (tmp_path / "run.log").write_text((ROOT / "tests" / "cases" / "failed_op.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["settle.txt", "--t-step", "200e-9"]) == 1
    assert capsys.readouterr().out == ""
