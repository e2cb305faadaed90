import math

import numpy as np

from measure import MeasureError, wrdata
from measure.records_csv import resample, write_csv
from measure.records_ranges import CURRENT_SCALE, GAINS, SHUNT

# STAIRCASE OF benches/records_staircase.sp
DWELL = 2e-6              # s, each rail-current step
STEPS = 56                # -50 to 500 A in 10 A steps, times the range's current scale
FIRST_CURRENT = -50.0     # A, range A
CURRENT_STEP = 10.0       # A, range A
SETTLE = 0.9e-6           # s after an edge before the output is averaged
RIPPLE = 1e6              # Hz, rail ripple
CURRENT_TOLERANCE = 0.01  # A, on a step's current
FULL_SCALE = 0.5          # V, differential output
GAIN_WINDOW = 0.1         # a staircase's slope within 10 % of the range's gain, else the range is wrong

STAIRCASE_COLUMNS = ("current_a", "vod_mv", "line_mv", "deviation_pct")
WAVE_COLUMNS = ("time_us", "current_a", "vod_mv")


# SETTLED STEPS

def ripple_periods(dwell=DWELL, settle=SETTLE, ripple=RIPPLE):
    """Whole ripple periods between settle after an edge and the next edge."""
    return math.floor((dwell - settle) * ripple + 1e-9)


def step_windows(time, dwell=DWELL, steps=STEPS, settle=SETTLE, ripple=RIPPLE):
    """For each step, the whole ripple periods that start settle after its edge and end before the next."""
    periods = ripple_periods(dwell, settle, ripple)
    if settle < 0 or periods < 1:
        raise MeasureError(f"no whole ripple period of {1 / ripple:g} s fits between {settle:g} s "
                           f"after an edge and the next edge {dwell:g} s later")
    end = time[0] + dwell * steps
    if end > time[-1] + 1e-3 * dwell:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before step {steps} ends at {end:g} s")
    if time[-1] > end + 0.5 * dwell:
        raise MeasureError(f"the record runs on to {time[-1]:g} s, past the end of step {steps} at {end:g} s")
    starts = time[0] + dwell * np.arange(steps) + settle
    stops = np.minimum(starts + periods / ripple, time[-1])
    return list(zip(starts, stops))


def settled(time, values, windows):
    """Time-weighted mean of values over each window."""
    return np.array([wrdata.mean(*wrdata.window(time, values, start, stop)) for start, stop in windows])


def check_flat(time, current, windows, tolerance=CURRENT_TOLERANCE):
    """Each window must hold one rail current, or the steps are not where the windows are."""
    for number, (start, stop) in enumerate(windows, 1):
        _, points = wrdata.window(time, current, start, stop)
        if np.ptp(points) > tolerance:
            raise MeasureError(f"step {number}: the rail current moves by {np.ptp(points):.4g} A between "
                               f"{start:g} and {stop:g} s, so the staircase does not match the step timing")


# STEPS OF A RANGE

def staircase_currents(range_name="A"):
    """Rail current of each step of the deck's staircase in a range, in A."""
    return CURRENT_SCALE[range_name] * (FIRST_CURRENT + CURRENT_STEP * np.arange(STEPS))


def check_currents(current, range_name="A", tolerance=CURRENT_TOLERANCE):
    expected = staircase_currents(range_name)
    current = np.asarray(current, float)
    if current.shape != expected.shape:
        raise MeasureError(f"{current.size} steps, expected {expected.size}")
    wrong = np.flatnonzero(np.abs(current - expected) > tolerance)
    if wrong.size:
        step = wrong[0]
        raise MeasureError(f"step {step + 1}: the rail current is {current[step]:.4g} A, expected "
                           f"{expected[step]:g} A in range {range_name}")


def check_gain(slope, range_name="A", window=GAIN_WINDOW):
    """A slope far from the range's gain means the wrong range, a dead channel or a swapped output."""
    ideal = GAINS[range_name] * SHUNT
    if not abs(slope / ideal - 1) <= window:
        raise MeasureError(f"the staircase's gain is {1e3 * slope:.4g} mV/A, not within {100 * window:g} % "
                           f"of range {range_name}'s {1e3 * ideal:g} mV/A")


# LINEARITY

def linearity(current, vod, full_scale=FULL_SCALE):
    """Least-squares line of vod against current: slope, intercept and deviations in % of full scale."""
    current, vod = np.asarray(current, float), np.asarray(vod, float)
    if current.size < 3 or current.shape != vod.shape:
        raise MeasureError("the line needs three or more steps, each with a current and an output")
    if np.ptp(current) <= 0:
        raise MeasureError("every step has the same rail current")
    slope, intercept = np.polyfit(current, vod, 1)
    line = slope * current + intercept
    return slope, intercept, 100 * (vod - line) / full_scale


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if not values.size:
        raise MeasureError("no values to judge")
    return values[np.argmax(np.abs(values))]


# RUN FOLDER

def staircase_steps(folder, range_name="A"):
    """Settled current, vod and vshunt of every step, and the waveform, from staircase.txt."""
    time, (vod, vshunt, current) = wrdata.read(folder / "staircase.txt", 3)
    windows = step_windows(time)
    check_flat(time, current, windows)
    steps = tuple(settled(time, values, windows) for values in (current, vod, vshunt))
    check_currents(steps[0], range_name)
    return steps, (time, current, vod)


def analyse_staircase(folder, range_name="A"):
    (current, vod, _), (time, wave_current, wave_vod) = staircase_steps(folder, range_name)
    slope, intercept, deviation = linearity(current, vod)
    check_gain(slope, range_name)
    write_csv(folder / "staircase.csv", STAIRCASE_COLUMNS,
              zip(current, 1e3 * vod, 1e3 * (slope * current + intercept), deviation))
    grid, wave_current, wave_vod = resample(time, wave_current, wave_vod)
    write_csv(folder / "staircase_wave.csv", WAVE_COLUMNS, zip(1e6 * grid, wave_current, 1e3 * wave_vod))
    return [("gain_mv_per_a", 1e3 * slope, ".5f"),
            ("offset_mv", 1e3 * intercept, ".3g"),
            ("linearity_pct", abs(worst(deviation)), ".3g")]
