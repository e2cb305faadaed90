import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, staircase

ROOT = Path(__file__).resolve().parent.parent
TIME = np.arange(0, 10e-6 + 1e-9, 10e-9)
EDGES = [2e-6, 4e-6, 6e-6, 8e-6]
SETTLE = 0.5e-6
SHUNT = [-5e-3, 0.0, 10e-3, 25e-3, 40e-3]  # 0.1 mOhm at -50, 0, 100, 250 and 400 A


def channel(offsets, gain=10.0, scale=1.0):
    """vshunt steps at each edge, and vod with a given settled offset on each plateau."""
    level = np.searchsorted(EDGES, TIME, side="right")
    vshunt = scale * np.array(SHUNT)[level]
    since_edge = TIME - np.concatenate(([0.0], EDGES))[level]
    glitch = np.where(level > 0, 0.05 * np.exp(-since_edge / 20e-9), 0.0)  # 50 mV, gone by SETTLE
    vod = gain * vshunt + np.array([0.0, *offsets])[level] + glitch
    return vod, vshunt


def write(path, scale, *vectors):
    with open(path, "w") as out:
        for i, point in enumerate(scale):
            out.write("".join(f" {point:.8e}  {vector[i]:.8e} " for vector in vectors) + "\n")
    return path


def run_cli(folder, *arguments):
    (folder / "run.log").write_text("Circuit: channel\nerror_pct = 0.1\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.staircase", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def cli_arguments(edges="2e-6,4e-6,6e-6,8e-6", gain=("--range", "range.txt")):
    return ["channel.txt", "idd.txt", "--edges", edges, "--settle", str(SETTLE), *gain,
            "--idd-window=1e-6,1.8e-6"]


def write_case(folder, vod, vshunt, idd=0.82e-3, range_text="gain = 10\n"):
    write(folder / "channel.txt", TIME, vod, vshunt)
    write(folder / "idd.txt", TIME, np.full(TIME.shape, idd))
    (folder / "range.txt").write_text(range_text)


# SETTLED ERROR

def test_offset_of_2mv():
    vod, vshunt = channel([2e-3] * 4)
    assert staircase.error_pct(TIME, vod, vshunt, EDGES, SETTLE, 10.0) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("offsets", [[3e-3, 1e-3, -1e-3, 1e-3], [1e-3, -1e-3, 1e-3, -3e-3]])
def test_worst_plateau(offsets):
    vod, vshunt = channel(offsets)
    assert staircase.error_pct(TIME, vod, vshunt, EDGES, SETTLE, 10.0) == pytest.approx(0.6, abs=1e-9)


def test_glitch_inside_settle_is_judged_without_settle():
    vod, vshunt = channel([0.0] * 4)
    assert staircase.error_pct(TIME, vod, vshunt, EDGES, 0.0, 10.0) == pytest.approx(10, abs=1e-9)


def test_half_gain():
    vod, vshunt = channel([0.0] * 4, gain=5.0)
    assert staircase.error_pct(TIME, vod, vshunt, EDGES, SETTLE, 10.0) == pytest.approx(40, abs=1e-9)


def test_swapped_sign():
    vod, vshunt = channel([0.0] * 4)
    assert staircase.error_pct(TIME, -vod, vshunt, EDGES, SETTLE, 10.0) > 100


@pytest.mark.parametrize("edges, settle, message", [
    ([2e-6, 4e-6, 6e-6, 12e-6], SETTLE, "outside the record"),
    ([0.0, 4e-6], SETTLE, "outside the record"),
    ([4e-6, 2e-6], SETTLE, "rising order"),
    ([2e-6, 2.52e-6, 6e-6], SETTLE, "plateau 1 .* 2 samples"),
    ([2e-6, 4e-6, 6e-6, 9.6e-6], 0.365e-6, "plateau 4 .* 4 samples"),
])
def test_bad_edges(edges, settle, message):
    vod, vshunt = channel([0.0] * 4)
    with pytest.raises(MeasureError, match=message):
        staircase.error_pct(TIME, vod, vshunt, edges, settle, 10.0)


@pytest.mark.parametrize("settle, full_scale", [(-1e-9, 0.5), (SETTLE, 0.0)])
def test_bad_settle_or_full_scale(settle, full_scale):
    vod, vshunt = channel([0.0] * 4)
    with pytest.raises(MeasureError, match="settle must not be negative"):
        staircase.error_pct(TIME, vod, vshunt, EDGES, settle, 10.0, full_scale=full_scale)


# SUPPLY CURRENT

def test_idd():
    assert staircase.idd_ma(TIME, np.full(TIME.shape, 0.82e-3), 1e-6, 1.8e-6) == pytest.approx(0.82)


def test_negative_idd():
    with pytest.raises(MeasureError, match="positive current"):
        staircase.idd_ma(TIME, np.full(TIME.shape, -0.82e-3), 1e-6, 1.8e-6)


def test_idd_window_without_samples():
    sparse = np.arange(0, 10e-6 + 1e-9, 1e-6)
    with pytest.raises(MeasureError, match="no sample"):
        staircase.idd_ma(sparse, np.full(sparse.shape, 0.82e-3), 1.1e-6, 1.8e-6)


# COMMAND LINE

def test_cli(tmp_path):
    vod, vshunt = channel([2e-3] * 4)
    write_case(tmp_path, vod, vshunt)
    result = run_cli(tmp_path, *cli_arguments())
    assert result.returncode == 0, result.stderr
    linearity = staircase.linearity_pct(TIME, vod, vshunt, EDGES, SETTLE)
    assert result.stdout.splitlines() == ["error_pct = 0.4000", f"linearity_pct = {linearity:.5f}",
                                          "idd_ma = 0.8200"]


@pytest.mark.parametrize("window, message", [
    ("1e-6,2.5e-6", "before the first edge"),
    ("1e-6,1.5e-6,1.8e-6", "two times"),
    ("-1e-6,1e-6", "not inside the record"),
])
def test_bad_idd_window(tmp_path, window, message):
    write_case(tmp_path, *channel([0.0] * 4))
    arguments = cli_arguments()
    arguments[-1] = f"--idd-window={window}"
    result = run_cli(tmp_path, *arguments)
    assert result.returncode != 0 and message in result.stderr
    assert result.stdout == ""


def test_negative_idd_from_file(tmp_path):
    write_case(tmp_path, *channel([0.0] * 4), idd=-0.82e-3)
    result = run_cli(tmp_path, *cli_arguments())
    assert result.returncode != 0 and "positive current" in result.stderr
    assert result.stdout == ""


def test_gain_not_a_number(tmp_path):
    write_case(tmp_path, *channel([0.0] * 4))
    result = run_cli(tmp_path, *cli_arguments(gain=("--gain", "nan")))
    assert result.returncode != 0 and "error_pct is not a finite number" in result.stderr
    assert result.stdout == ""


def test_unparsed_edges(tmp_path):
    write_case(tmp_path, *channel([0.0] * 4))
    result = run_cli(tmp_path, *cli_arguments("2e-6,4us"))
    assert result.returncode != 0 and "not a comma list" in result.stderr


# RANGE FROM THE DECK

def test_range_b_gain_from_file(tmp_path):
    write_case(tmp_path, *channel([2e-3] * 4, gain=32.0, scale=0.3), range_text="gain = 32\n")
    result = run_cli(tmp_path, *cli_arguments())
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "error_pct = 0.4000"


@pytest.mark.parametrize("channel_gain, file_gain", [(32.0, 10), (10.0, 32)])
def test_range_other_than_the_run(tmp_path, channel_gain, file_gain):
    write_case(tmp_path, *channel([0.0] * 4, gain=channel_gain, scale=0.3),
               range_text=f"gain = {file_gain}\n")
    result = run_cli(tmp_path, *cli_arguments())
    assert result.returncode == 0, result.stderr
    error = float(result.stdout.splitlines()[0].split(" = ")[1])
    assert error == pytest.approx(100 * 22 * 0.3 * 0.04 / 0.5, rel=1e-6)  # 22 x 12 mV at 120 A


def test_range_gain_in_place_of_option(tmp_path):
    vod, vshunt = channel([0.0] * 4, gain=32.0, scale=0.3)
    write_case(tmp_path, vod, vshunt, range_text="gain = 32\n")
    from_file = run_cli(tmp_path, *cli_arguments())
    from_option = run_cli(tmp_path, *cli_arguments(gain=("--gain", "32")))
    assert from_file.returncode == 0 and from_file.stdout == from_option.stdout


@pytest.mark.parametrize("text, message", [
    ("", "0 lines"),
    ("gain = 32\ngain = 10\n", "2 lines"),
    ("gain = x\n", "not a line"),
    ("gain 32\n", "not a line"),
    ("range = 32\n", "not a line"),
    ("gain =\n", "not a line"),
    ("gain = nan\n", "positive number"),
    ("gain = -32\n", "positive number"),
    ("gain = 0\n", "positive number"),
])
def test_garbled_range(tmp_path, text, message):
    write_case(tmp_path, *channel([0.0] * 4), range_text=text)
    result = run_cli(tmp_path, *cli_arguments())
    assert result.returncode != 0 and message in result.stderr
    assert result.stdout == ""


def test_missing_range(tmp_path):
    write_case(tmp_path, *channel([0.0] * 4))
    (tmp_path / "range.txt").unlink()
    result = run_cli(tmp_path, *cli_arguments())
    assert result.returncode != 0 and "range.txt: cannot read" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("gain", [(), ("--gain", "10", "--range", "range.txt")])
def test_gain_needs_exactly_one_source(tmp_path, gain):
    write_case(tmp_path, *channel([0.0] * 4))
    result = run_cli(tmp_path, *cli_arguments(gain=gain))
    assert result.returncode != 0 and "--gain" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("missing", ["channel.txt", "idd.txt"])
def test_missing_file(tmp_path, missing):
    write_case(tmp_path, *channel([0.0] * 4))
    (tmp_path / missing).unlink()
    result = run_cli(tmp_path, *cli_arguments())
    assert result.returncode != 0 and "cannot read" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, text", [
    ("channel.txt", " 0 0 0 0 \n 1e-8 0 1e-8 \n"),
    ("channel.txt", " 0 0 0 0 \n 1e-8 0 1e-8 x \n"),
    ("idd.txt", " 0 8e-4 \n 1e-8 nan \n"),
    ("idd.txt", ""),
])
def test_garbled_file(tmp_path, capsys, monkeypatch, name, text):
    write_case(tmp_path, *channel([0.0] * 4))
    (tmp_path / name).write_text(text)
    (tmp_path / "run.log").write_text("Circuit: channel\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert staircase.main(cli_arguments()) == 1
    assert capsys.readouterr().out == ""


def test_transient_op_in_log(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, *channel([0.0] * 4))
    (tmp_path / "run.log").write_text((ROOT / "tests" / "cases" / "transient_op.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert staircase.main(cli_arguments()) == 1
    assert capsys.readouterr().out == ""


# LINEARITY

def bowed(bow):
    """A channel whose plateaus lie off their line by a known bow, with ripple of whole periods."""
    level = np.searchsorted(EDGES, TIME, side="right")
    vshunt = np.array(SHUNT)[level]
    ripple = 0.02 * np.sin(2 * np.pi * 2e6 * TIME)  # three periods on each judged plateau
    return 10 * vshunt + bow * (vshunt / 0.04) ** 2 + ripple, vshunt


def expected_bow(bow):
    x = np.array(SHUNT[1:]) / 0.04
    y = bow * x ** 2
    slope, intercept = np.polyfit(x, y, 1)
    return 100 * np.max(np.abs(y - (slope * x + intercept))) / 0.5


def test_linearity_of_a_known_bow():
    vod, vshunt = bowed(1e-3)
    found = staircase.linearity_pct(TIME, vod, vshunt, EDGES, SETTLE)
    assert found == pytest.approx(expected_bow(1e-3), rel=0.02)
    assert found == pytest.approx(0.026, rel=0.05)  # 0.13 mV below the line at 250 A


def test_linearity_ignores_gain_and_offset():
    vod, vshunt = bowed(0.0)
    assert staircase.linearity_pct(TIME, 9.9 * vod + 3e-3, vshunt, EDGES, SETTLE) < 1e-4


@pytest.mark.parametrize("bow", [1e-3, -1e-3])
def test_linearity_of_either_sign(bow):
    vod, vshunt = bowed(bow)
    assert staircase.linearity_pct(TIME, vod, vshunt, EDGES, SETTLE) == pytest.approx(
        expected_bow(1e-3), rel=0.02)


def test_linearity_needs_three_plateaus():
    vod, vshunt = bowed(1e-3)
    with pytest.raises(MeasureError, match="at least 3"):
        staircase.linearity_pct(TIME, vod, vshunt, [6e-6, 8e-6], SETTLE)
