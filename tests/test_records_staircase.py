import numpy as np
import pytest

from measure import MeasureError, records_csv, records_staircase
from record_inputs import CURRENTS, CURRENTS_B, TIME, bow, staircase_wave, write_staircase


# SETTLED STEPS

def test_ripple_is_averaged_out():
    current, _, vod = staircase_wave(lambda current: 1e-3 * current, ripple=10e-3)
    windows = records_staircase.step_windows(TIME)
    assert len(windows) == 56
    assert all((stop - start) * records_staircase.RIPPLE == pytest.approx(1) for start, stop in windows)
    assert np.allclose(records_staircase.settled(TIME, vod, windows), 1e-3 * CURRENTS, atol=1e-7)


def test_part_of_a_ripple_period_is_not_averaged():
    # With 0.3 us to settle, 1.7 periods fit before the next edge, and only one whole one is used.
    _, _, vod = staircase_wave(lambda current: 0 * current, ripple=10e-3)
    windows = records_staircase.step_windows(TIME, settle=0.3e-6)
    assert all(stop - start == pytest.approx(1e-6) for start, stop in windows)
    assert np.max(np.abs(records_staircase.settled(TIME, vod, windows))) < 1e-7


def test_no_whole_ripple_period():
    with pytest.raises(MeasureError, match="no whole ripple period"):
        records_staircase.step_windows(TIME, settle=1.5e-6)


def test_record_too_short():
    with pytest.raises(MeasureError, match="before step 56 ends"):
        records_staircase.step_windows(TIME[TIME < 100e-6])


def test_record_with_more_steps():
    with pytest.raises(MeasureError, match="past the end of step 50"):
        records_staircase.step_windows(TIME, steps=50)


def test_steps_not_where_the_windows_are():
    current, _, _ = staircase_wave(lambda current: current)
    windows = records_staircase.step_windows(TIME[TIME <= 56e-6 + 1e-12], dwell=1e-6, settle=0)
    with pytest.raises(MeasureError, match="does not match the step timing"):
        records_staircase.check_flat(TIME[TIME <= 56e-6 + 1e-12], current[TIME <= 56e-6 + 1e-12], windows)


# LINEARITY

@pytest.mark.parametrize("size", [0.5, -0.2])
def test_bow_of_known_size(size):
    vod = bow(size)(CURRENTS)
    slope, _, deviation = records_staircase.linearity(CURRENTS, vod)
    assert slope == pytest.approx(1e-3, rel=1e-9)
    assert records_staircase.worst(deviation) == pytest.approx(size, rel=1e-9)
    assert deviation[0] == pytest.approx(size, rel=1e-9) and deviation[-1] == pytest.approx(size, rel=1e-9)


@pytest.mark.parametrize("cubic", [0.5, -0.5])
def test_worst_deviation_in_both_orders(cubic):
    # On four even points the residuals of any data are spanned by these two shapes, so the
    # line is exactly 1 mV/A and the deviations are the sum, in mV: -2.5 at the third or second point.
    current = np.array([0.0, 100.0, 200.0, 300.0])
    residual = np.array([1, -1, -1, 1]) + cubic * np.array([-1, 3, -3, 1])
    slope, intercept, deviation = records_staircase.linearity(current, 1e-3 * current + 1e-3 * residual)
    assert slope == pytest.approx(1e-3, rel=1e-9) and intercept == pytest.approx(0, abs=1e-12)
    assert np.allclose(deviation, 100 * 1e-3 * residual / 0.5)
    assert records_staircase.worst(deviation) == pytest.approx(-0.5, rel=1e-9)


def test_line_needs_spread_currents():
    with pytest.raises(MeasureError, match="same rail current"):
        records_staircase.linearity([10.0, 10.0, 10.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="three or more"):
        records_staircase.linearity([0.0, 10.0], [0.0, 1.0])


# RUN FOLDER FILES

def test_staircase_files(tmp_path):
    write_staircase(tmp_path, bow(0.3))
    figures = dict((name, value) for name, value, _ in records_staircase.analyse_staircase(tmp_path))
    assert figures["gain_mv_per_a"] == pytest.approx(1.0, rel=1e-5)
    assert figures["linearity_pct"] == pytest.approx(0.3, rel=1e-4)

    steps = records_csv.read_csv(tmp_path / "staircase.csv", records_staircase.STAIRCASE_COLUMNS)
    assert np.allclose(steps["current_a"], CURRENTS)
    assert np.allclose(steps["vod_mv"], 1e3 * bow(0.3)(CURRENTS), atol=1e-4)
    wave = records_csv.read_csv(tmp_path / "staircase_wave.csv", records_staircase.WAVE_COLUMNS)
    assert wave["time_us"].size == records_csv.WAVE_ROWS
    assert wave["time_us"][-1] == pytest.approx(112)


def test_missing_staircase(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        records_staircase.analyse_staircase(tmp_path)


def test_garbled_staircase(tmp_path):
    write_staircase(tmp_path, bow(0.3))
    with open(tmp_path / "staircase.txt", "a") as out:
        out.write("Error: simulation interrupted\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        records_staircase.analyse_staircase(tmp_path)


# RANGE B STAIRCASE

def test_range_b_currents():
    assert np.allclose(records_staircase.staircase_currents("B"), CURRENTS_B)
    assert np.allclose(records_staircase.staircase_currents("A"), CURRENTS)


@pytest.mark.parametrize("size", [0.4, -0.25])
def test_range_b_staircase_of_known_gain(tmp_path, size):
    write_staircase(tmp_path, bow(size, 3.2e-3, CURRENTS_B), currents=CURRENTS_B)
    figures = dict((name, value) for name, value, _ in records_staircase.analyse_staircase(tmp_path, "B"))
    assert figures["gain_mv_per_a"] == pytest.approx(3.2, rel=1e-5)
    assert figures["linearity_pct"] == pytest.approx(abs(size), rel=1e-4)
    steps = records_csv.read_csv(tmp_path / "staircase.csv", records_staircase.STAIRCASE_COLUMNS)
    assert np.allclose(steps["current_a"], CURRENTS_B)


@pytest.mark.parametrize("gain", [6.4e-3, 1.6e-3, -3.2e-3, 1e-3], ids=["double", "half", "swapped", "range_a"])
def test_range_b_staircase_of_wrong_gain(tmp_path, gain):
    write_staircase(tmp_path, lambda current: gain * current, currents=CURRENTS_B)
    with pytest.raises(MeasureError, match="not within 10 % of range B's 3.2 mV/A"):
        records_staircase.analyse_staircase(tmp_path, "B")


def test_range_a_currents_in_a_range_b_record(tmp_path):
    write_staircase(tmp_path, lambda current: 3.2e-3 * current)
    with pytest.raises(MeasureError, match="step 1: the rail current is -50 A, expected -15 A in range B"):
        records_staircase.analyse_staircase(tmp_path, "B")


def test_range_b_currents_in_a_range_a_record(tmp_path):
    write_staircase(tmp_path, lambda current: 1e-3 * current, currents=CURRENTS_B)
    with pytest.raises(MeasureError, match="expected -50 A in range A"):
        records_staircase.analyse_staircase(tmp_path, "A")
