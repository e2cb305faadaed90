import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, records

ROOT = Path(__file__).resolve().parent.parent
CURRENTS = np.arange(-50.0, 501.0, 10.0)   # A, the 56 steps
TIME = np.arange(0, 112e-6 + 1e-12, 10e-9)
SHUNT = 1e-4                                 # Ohm


def staircase_wave(vod_of_current, ripple=5e-3):
    """Current, vshunt and vod of the deck's staircase, with rail ripple and a decaying glitch at each edge."""
    edges = records.DWELL * np.arange(1, records.STEPS)
    corners = np.stack([edges, edges + 20e-9], axis=1).ravel()
    current = np.interp(TIME, np.concatenate(([0], corners)), np.repeat(CURRENTS, 2)[:-1])
    since_edge = TIME - records.DWELL * np.floor(TIME / records.DWELL + 1e-9)
    glitch = np.where(TIME >= edges[0], 0.05 * np.exp(-since_edge / 20e-9), 0.0)  # gone well before SETTLE
    vod = vod_of_current(current) + glitch + ripple * np.sin(2 * math.pi * records.RIPPLE * TIME + 0.7)
    return current, SHUNT * current, vod


def write_wrdata(path, scale, *vectors):
    with open(path, "w") as out:
        for i, point in enumerate(scale):
            out.write("".join(f" {point:.10e}  {vector[i]:.10e} " for vector in vectors) + "\n")
    return path


def write_staircase(folder, vod_of_current, ripple=5e-3):
    current, vshunt, vod = staircase_wave(vod_of_current, ripple)
    write_wrdata(folder / "staircase.txt", TIME, vod, vshunt, current)


def bow(size_pct):
    """1 mV/A with a quadratic bow whose worst deviation from the best line is size_pct of 500 mV.

    On evenly spaced currents the line through x^2 (x from the middle) is its mean, so the
    deviation is x^2 - mean(x^2), largest at both ends.
    """
    middle = CURRENTS.mean()
    end = (CURRENTS[-1] - middle) ** 2 - np.mean((CURRENTS - middle) ** 2)
    curvature = size_pct / 100 * records.FULL_SCALE / end
    return lambda current: 1e-3 * current + curvature * (current - middle) ** 2


# SETTLED STEPS

def test_ripple_is_averaged_out():
    current, _, vod = staircase_wave(lambda current: 1e-3 * current, ripple=10e-3)
    windows = records.step_windows(TIME)
    assert len(windows) == 56
    assert all((stop - start) * records.RIPPLE == pytest.approx(1) for start, stop in windows)
    assert np.allclose(records.settled(TIME, vod, windows), 1e-3 * CURRENTS, atol=1e-7)


def test_part_of_a_ripple_period_is_not_averaged():
    # With 0.3 us to settle, 1.7 periods fit before the next edge, and only one whole one is used.
    _, _, vod = staircase_wave(lambda current: 0 * current, ripple=10e-3)
    windows = records.step_windows(TIME, settle=0.3e-6)
    assert all(stop - start == pytest.approx(1e-6) for start, stop in windows)
    assert np.max(np.abs(records.settled(TIME, vod, windows))) < 1e-7


def test_no_whole_ripple_period():
    with pytest.raises(MeasureError, match="no whole ripple period"):
        records.step_windows(TIME, settle=1.5e-6)


def test_record_too_short():
    with pytest.raises(MeasureError, match="before step 56 ends"):
        records.step_windows(TIME[TIME < 100e-6])


def test_record_with_more_steps():
    with pytest.raises(MeasureError, match="past the end of step 50"):
        records.step_windows(TIME, steps=50)


def test_steps_not_where_the_windows_are():
    current, _, _ = staircase_wave(lambda current: current)
    windows = records.step_windows(TIME[TIME <= 56e-6 + 1e-12], dwell=1e-6, settle=0)
    with pytest.raises(MeasureError, match="does not match the step timing"):
        records.check_flat(TIME[TIME <= 56e-6 + 1e-12], current[TIME <= 56e-6 + 1e-12], windows)


# LINEARITY

@pytest.mark.parametrize("size", [0.5, -0.2])
def test_bow_of_known_size(size):
    vod = bow(size)(CURRENTS)
    slope, _, deviation = records.linearity(CURRENTS, vod)
    assert slope == pytest.approx(1e-3, rel=1e-9)
    assert records.worst(deviation) == pytest.approx(size, rel=1e-9)
    assert deviation[0] == pytest.approx(size, rel=1e-9) and deviation[-1] == pytest.approx(size, rel=1e-9)


@pytest.mark.parametrize("cubic", [0.5, -0.5])
def test_worst_deviation_in_both_orders(cubic):
    # On four even points the residuals of any data are spanned by these two shapes, so the
    # line is exactly 1 mV/A and the deviations are the sum, in mV: -2.5 at the third or second point.
    current = np.array([0.0, 100.0, 200.0, 300.0])
    residual = np.array([1, -1, -1, 1]) + cubic * np.array([-1, 3, -3, 1])
    slope, intercept, deviation = records.linearity(current, 1e-3 * current + 1e-3 * residual)
    assert slope == pytest.approx(1e-3, rel=1e-9) and intercept == pytest.approx(0, abs=1e-12)
    assert np.allclose(deviation, 100 * 1e-3 * residual / 0.5)
    assert records.worst(deviation) == pytest.approx(-0.5, rel=1e-9)


def test_line_needs_spread_currents():
    with pytest.raises(MeasureError, match="same rail current"):
        records.linearity([10.0, 10.0, 10.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="three or more"):
        records.linearity([0.0, 10.0], [0.0, 1.0])


# CALIBRATION

@pytest.mark.parametrize("reverse", [False, True])
def test_calibration_removes_a_known_offset(reverse):
    current = CURRENTS[::-1] if reverse else CURRENTS
    vshunt = SHUNT * current
    stored, before, after = records.calibration(current, 10 * vshunt + 3e-3, vshunt)
    assert stored == pytest.approx(3e-3, rel=1e-9)
    assert before == pytest.approx(0.6, rel=1e-9)
    assert after == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_calibration_leaves_the_gain_error(reverse):
    # At 500 A the 1 % gain error is -5 mV, against +0.5 mV at -50 A.
    current = CURRENTS[::-1] if reverse else CURRENTS
    vshunt = SHUNT * current
    stored, before, after = records.calibration(current, 9.9 * vshunt - 3e-3, vshunt)
    assert stored == pytest.approx(-3e-3, rel=1e-9)
    assert before == pytest.approx(1.6, rel=1e-9)
    assert after == pytest.approx(1.0, rel=1e-9)


def test_calibration_needs_a_zero_current_step():
    current = CURRENTS[CURRENTS != 0]
    with pytest.raises(MeasureError, match="no step at zero rail current"):
        records.calibration(current, 1e-3 * current, SHUNT * current)


# NOISE

FREQ = 100 * 10 ** (np.arange(251) / 50)  # 100 Hz to 10 MHz, 50 points a decade


def test_white_noise_total():
    density = np.full(FREQ.shape, 10e-9)
    assert records.total(FREQ, density) == pytest.approx(10e-9 * math.sqrt(2e6 - 1e3), rel=1e-9)


def test_flicker_noise_total():
    density = 100e-9 * np.sqrt(1e3 / FREQ)
    assert records.total(FREQ, density) == pytest.approx(math.sqrt(1e-14 * 1e3 * math.log(2000)), rel=1e-9)


def test_spot_densities():
    density = 10e-9 * np.sqrt(1 + 30e3 / FREQ)
    figures = dict((name, value) for name, value, _ in records.noise_figures(FREQ, density, 2 * density))
    assert figures["model_1khz_nv"] == pytest.approx(10 * math.sqrt(31), rel=1e-6)
    assert figures["transistor_1mhz_nv"] == pytest.approx(20 * math.sqrt(1.03), rel=1e-6)
    assert figures["model_10mhz_nv"] == pytest.approx(10 * math.sqrt(1.003), rel=1e-6)
    assert figures["transistor_total_uv"] == pytest.approx(2 * figures["model_total_uv"], rel=1e-9)


def test_dead_channel():
    density = np.full(FREQ.shape, 10e-9)
    density[100:] = 0
    with pytest.raises(MeasureError, match="zero or negative"):
        records.noise_figures(FREQ, density, density)


def test_band_outside_the_sweep():
    with pytest.raises(MeasureError, match="outside the sweep"):
        records.total(FREQ[FREQ < 1e6], np.full(np.count_nonzero(FREQ < 1e6), 10e-9))


# RUN FOLDER FILES

def test_staircase_files(tmp_path):
    write_staircase(tmp_path, bow(0.3))
    figures = dict((name, value) for name, value, _ in records.analyse_staircase(tmp_path))
    assert figures["gain_mv_per_a"] == pytest.approx(1.0, rel=1e-5)
    assert figures["linearity_pct"] == pytest.approx(0.3, rel=1e-4)

    steps = records.read_csv(tmp_path / "staircase.csv", records.STAIRCASE_COLUMNS)
    assert np.allclose(steps["current_a"], CURRENTS)
    assert np.allclose(steps["vod_mv"], 1e3 * bow(0.3)(CURRENTS), atol=1e-4)
    wave = records.read_csv(tmp_path / "staircase_wave.csv", records.WAVE_COLUMNS)
    assert wave["time_us"].size == records.WAVE_ROWS
    assert wave["time_us"][-1] == pytest.approx(112)


def test_calibration_files(tmp_path):
    write_staircase(tmp_path, lambda current: 10 * SHUNT * current - 2e-3)
    figures = dict((name, value) for name, value, _ in records.analyse_calibration(tmp_path, 4, 4, -0.2e-3))
    assert figures["stored_mv"] == pytest.approx(-2.0, abs=1e-4)
    assert figures["error_before_pct"] == pytest.approx(0.4, abs=1e-4)
    assert figures["error_after_pct"] == pytest.approx(0, abs=1e-4)
    row = records.read_csv(tmp_path / "calibration.csv", records.CALIBRATION_COLUMNS)
    assert row["sample"][0] == 4 and row["vos_uv"][0] == pytest.approx(-200)


def test_missing_staircase(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        records.analyse_staircase(tmp_path)


def test_garbled_staircase(tmp_path):
    write_staircase(tmp_path, bow(0.3))
    with open(tmp_path / "staircase.txt", "a") as out:
        out.write("Error: simulation interrupted\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        records.analyse_staircase(tmp_path)


def test_spectrum_files(tmp_path):
    write_wrdata(tmp_path / "model_spectrum.txt", FREQ, np.full(FREQ.shape, 10e-9))
    write_wrdata(tmp_path / "transistor_spectrum.txt", FREQ, np.full(FREQ.shape, 12e-9))
    figures = dict((name, value) for name, value, _ in records.analyse_spectrum(tmp_path))
    assert figures["model_100khz_nv"] == pytest.approx(10, rel=1e-6)
    assert figures["transistor_total_uv"] == pytest.approx(12e-3 * math.sqrt(2e6 - 1e3), rel=1e-6)
    spectrum = records.read_csv(tmp_path / "spectrum.csv", records.SPECTRUM_COLUMNS)
    assert np.allclose(spectrum["transistor_nv"], 12)


def test_spectra_on_other_sweeps(tmp_path):
    write_wrdata(tmp_path / "model_spectrum.txt", FREQ, np.full(FREQ.shape, 10e-9))
    write_wrdata(tmp_path / "transistor_spectrum.txt", 2 * FREQ, np.full(FREQ.shape, 10e-9))
    with pytest.raises(MeasureError, match="sweeps differ"):
        records.analyse_spectrum(tmp_path)


def test_missing_spectrum(tmp_path):
    write_wrdata(tmp_path / "model_spectrum.txt", FREQ, np.full(FREQ.shape, 10e-9))
    with pytest.raises(MeasureError, match="cannot read"):
        records.analyse_spectrum(tmp_path)


# COMMAND LINE AND REPORT

def run(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "measure.records", *arguments], cwd=ROOT,
                          env=environment or dict(os.environ), capture_output=True, text=True)


def test_record_outside_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = run("staircase", environment=environment)
    assert result.returncode == 1 and "run under signoff" in result.stderr
    assert " = " not in result.stdout


def test_calibration_without_samples(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "tt_vrail_0.9"), SIGNOFF_HEADER="h.spice",
                       SIGNOFF_NETLIST="n.spice", SIGNOFF_SEED="")
    result = run("calibration", environment=environment)
    assert result.returncode == 1 and "--samples" in result.stderr


COMMANDS = ["signoff sim records/vitsa_records.toml staircase --corner tt --at vrail=0.9 -j 2",
            "signoff sim records/vitsa_records.toml spectrum --corner tt --at vrail=0.9 -j 2",
            "signoff sim records/vitsa_records.toml calibration --corner tt --at vrail=0.9 --samples 2 -j 2"]


def make_runs(folder):
    runs, copies = folder / "runs", folder / "copies"
    staircase = runs / "vitsa_records.sim.staircase" / "spec" / "staircase" / "tt_vrail_0.9"
    staircase.mkdir(parents=True)
    write_staircase(staircase, bow(0.3))
    records.analyse_staircase(staircase)

    spectrum = runs / "vitsa_records.sim.spectrum" / "spec" / "spectrum" / "tt_vrail_0.9"
    spectrum.mkdir(parents=True)
    records.write_csv(spectrum / "spectrum.csv", records.SPECTRUM_COLUMNS,
                      zip(FREQ, np.full(FREQ.shape, 10.0), np.full(FREQ.shape, 12.0)))

    for sample, stored in ((2, -1.5), (1, 4.0)):
        calibration = runs / "vitsa_records.sim.calibration" / "spec" / "calibration" / f"tt_vrail_0.9_sample_{sample}"
        calibration.mkdir(parents=True)
        records.write_csv(calibration / "calibration.csv", records.CALIBRATION_COLUMNS,
                          [(sample, sample, 100.0 * stored, stored, abs(stored) / 5, 0.1)])
    copies.mkdir()
    (copies / "commands.txt").write_text("\n".join(COMMANDS) + "\n")
    return runs, copies


def test_report(tmp_path):
    runs, copies = make_runs(tmp_path)
    output = tmp_path / "records.rst"
    result = run("report", "--runs", str(runs), "--copies", str(copies), "--output", str(output))
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.startswith(".. This page is written by")
    for command in COMMANDS:
        assert f"   {command}\n" in text
    # Gain in mV/A, line at 0 A in mV (the bow's mean), linearity in %, and the noise totals
    line = 1e3 * (bow(0.3)(CURRENTS) - 1e-3 * CURRENTS).mean()
    assert f"     - 0.9 V\n     - 1.00000\n     - {line:.3g}\n     - 0.3\n" in text
    assert "     - 10.00\n     - 14.14\n" in text and "     - 12.00\n     - 16.97\n" in text
    assert text.index("     - 4.000") < text.index("     - -1.500")  # sample 1 before sample 2

    merged = records.read_csv(copies / "tt_vrail_0.9" / "calibration.csv", records.CALIBRATION_COLUMNS)
    assert list(merged["sample"]) == [1, 2]
    assert (copies / "tt_vrail_0.9" / "staircase_wave.csv").exists()

    again = tmp_path / "again.rst"
    result = run("report", "--from-copies", "--copies", str(copies), "--output", str(again))
    assert result.returncode == 0, result.stderr
    assert again.read_text() == text


def test_report_with_garbled_csv(tmp_path):
    runs, copies = make_runs(tmp_path)
    path = runs / "vitsa_records.sim.spectrum" / "spec" / "spectrum" / "tt_vrail_0.9" / "spectrum.csv"
    path.write_text(path.read_text().replace("12", "twelve", 1))
    output = tmp_path / "records.rst"
    result = run("report", "--runs", str(runs), "--copies", str(copies), "--output", str(output))
    assert result.returncode == 1 and "not a row of numbers" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("missing", ["calibration", "commands"])
def test_report_with_missing_runs(tmp_path, missing):
    runs, copies = make_runs(tmp_path)
    if missing == "commands":
        (copies / "commands.txt").unlink()
    else:
        for path in sorted((runs / "vitsa_records.sim.calibration").rglob("*"), reverse=True):
            path.unlink() if path.is_file() else path.rmdir()
    output = tmp_path / "records.rst"
    result = run("report", "--runs", str(runs), "--copies", str(copies), "--output", str(output))
    assert result.returncode == 1 and "make records" in result.stderr
    assert not output.exists()


def test_report_order_follows_the_command():
    places = {(corner, vrail, "staircase") for corner in ("ff_hot", "tt", "ss_cold") for vrail in ("0.9", "0.75")}
    found = records.order(places, "staircase", COMMANDS[0].replace("--corner tt", "--corner tt,ss_cold,ff_hot"))
    assert found == [("tt", "0.75"), ("tt", "0.9"), ("ss_cold", "0.75"), ("ss_cold", "0.9"),
                     ("ff_hot", "0.75"), ("ff_hot", "0.9")]
