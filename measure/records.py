import argparse
import csv
import math
import os
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure import MeasureError, cli, modelbench, rangeswitch, wrdata

ROOT = Path(__file__).resolve().parent.parent

# RANGES
SHUNT = 1e-4                    # Ohm, the fixture's shunt
GAINS = {"A": 10.0, "B": 32.0}  # V/V, shunt to output
GSEL = {"A": 0.0, "B": 1.0}
CURRENT_SCALE = {"A": 1.0, "B": 0.3}
GAIN_WINDOW = 0.1               # a staircase's slope within 10 % of the range's gain, else the range is wrong

# STAIRCASE OF benches/records_staircase.sp
DWELL = 2e-6              # s, each rail-current step
STEPS = 56                # -50 to 500 A in 10 A steps, times the range's current scale
FIRST_CURRENT = -50.0     # A, range A
CURRENT_STEP = 10.0       # A, range A
SETTLE = 0.9e-6           # s after an edge before the output is averaged
RIPPLE = 1e6              # Hz, rail ripple
CURRENT_TOLERANCE = 0.01  # A, on a step's current
IDEAL_GAIN = GAINS["A"]   # V/V, the calibration's range
FULL_SCALE = 0.5          # V, differential output
WAVE_ROWS = 5000

# SPECTRUM OF benches/records_spectrum.sp
SPOT_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7)  # Hz
TOTAL_BAND = (1e3, 2e6)                        # Hz
NOISE_LIMIT = 20.0                             # nV/rtHz at 1 MHz, the specification's

# RANGE SWITCH OF benches/records_switch.sp
# The band, gains, hold and reach are the sign-off bench's, read from its post line, and only
# the edges follow this deck, which starts from its operating point rather than a supply ramp.
SWITCH_EDGES = (5e-6, 11e-6)   # s, gsel to range B and back
SWITCH_LIMIT = 2e-6            # s, the range_switch row's
SIGNOFF_CONFIG = ROOT / "signoff" / "vitsa.toml"
SWITCH_BENCH = "rangeswitch"

# CSV FILES
STAIRCASE_COLUMNS = ("current_a", "vod_mv", "line_mv", "deviation_pct")
WAVE_COLUMNS = ("time_us", "current_a", "vod_mv")
SPECTRUM_COLUMNS = ("frequency_hz", "model_nv", "transistor_nv")
CALIBRATION_COLUMNS = ("sample", "seed", "vos_uv", "stored_mv", "error_before_pct", "error_after_pct")
SWITCH_COLUMNS = ("vshunt_mv", "step_mv", "up_us", "down_us", "switch_us", "step_up_mv", "step_down_mv")
SWITCH_WAVE_COLUMNS = ("time_us", "vod_mv")
FAILURE_COLUMNS = ("record", "corner", "range", "vrail", "sample", "reason")

# RUN FOLDERS
CONFIG = "records/vitsa_records.toml"
RUNS_PREFIX = "vitsa_records.sim."
PLACE = re.compile(r"^(?P<corner>\w+?)(?:_gsel_(?P<gsel>\d+(?:\.\d+)?))?_vrail_(?P<vrail>\d+(?:\.\d+)?)"
                   r"(?:_sample_(?P<sample>\d+))?$")
COMMANDS = "commands.txt"
FAILURES = "failures.csv"


# SETTLED STEPS

def step_windows(time, dwell=DWELL, steps=STEPS, settle=SETTLE, ripple=RIPPLE):
    """For each step, the whole ripple periods that start settle after its edge and end before the next."""
    periods = math.floor((dwell - settle) * ripple + 1e-9)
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


# RANGE CHECKS

def range_of(gsel):
    """Range A or B from the value of gsel that a run was given, None meaning not given."""
    try:
        value = 0.0 if gsel is None or str(gsel).strip() == "" else float(gsel)
    except ValueError:
        raise MeasureError(f"gsel is {gsel!r}, not a number") from None
    for name, level in GSEL.items():
        if value == level:
            return name
    raise MeasureError(f"gsel is {value:g}; a range needs gsel 0 (A) or 1 (B)")


def check_run_range(wanted):
    """The header's gsel must select the range that the record was asked for."""
    found = range_of(os.environ.get("SIGNOFF_GSEL"))
    if found != wanted:
        raise MeasureError(f"the run is in range {found} (gsel {GSEL[found]:g}), but the record asks for "
                           f"range {wanted}; give --at gsel={GSEL[wanted]:g} for range {wanted}")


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


# LINEARITY AND CALIBRATION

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


def calibration(current, vod, vshunt, gain=IDEAL_GAIN, full_scale=FULL_SCALE,
                tolerance=CURRENT_TOLERANCE):
    """Stored zero-current output, and the worst |vod - gain * vshunt| before and after removing it, in %."""
    current, vod, vshunt = (np.asarray(values, float) for values in (current, vod, vshunt))
    zero = np.argmin(np.abs(current))
    if not abs(current[zero]) <= tolerance:
        raise MeasureError(f"no step at zero rail current (nearest {current[zero]:g} A)")
    stored = vod[zero]
    error = vod - gain * vshunt
    return stored, 100 * abs(worst(error)) / full_scale, 100 * abs(worst(error - stored)) / full_scale


# NOISE

def check_spectrum(freq, density):
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.size < 2 or freq.shape != density.shape:
        raise MeasureError("a spectrum needs two or more points, each with a density")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the sweep needs rising frequencies above 0 Hz")
    if np.any(density <= 0):
        raise MeasureError("a noise density is zero or negative, as from a dead channel")
    return freq, density


def spot_density(freq, density, at):
    """Density at a frequency, interpolated in log-log."""
    freq, density = check_spectrum(freq, density)
    if not freq[0] * (1 - 1e-9) <= at <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return math.exp(np.interp(math.log(at), np.log(freq), np.log(density)))


def total(freq, density, low=TOTAL_BAND[0], high=TOTAL_BAND[1]):
    """RMS noise from low to high, with the power density a power law between points."""
    freq, density = check_spectrum(freq, density)
    if not low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    inside = (freq > low) & (freq < high)
    edges = np.concatenate(([low], freq[inside], [high]))
    power = np.array([spot_density(freq, density, f) for f in edges]) ** 2

    # Each segment is S1 (f/f1)^a, integrated exactly, so white and 1/f noise come out exact.
    ratio = edges[1:] / edges[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    near_flicker = np.abs(slope + 1) < 1e-9
    exponent = np.where(near_flicker, 1.0, slope + 1)
    area = np.where(near_flicker, power[:-1] * edges[:-1] * np.log(ratio),
                    power[:-1] * edges[:-1] * (ratio ** exponent - 1) / exponent)
    return math.sqrt(np.sum(area))


def frequency_label(freq):
    for unit, scale in (("mhz", 1e6), ("khz", 1e3)):
        if freq >= scale:
            return f"{freq / scale:g}{unit}"
    return f"{freq:g}hz"


def noise_figures(freq, model, transistors):
    figures = []
    for name, density in (("model", model), ("transistor", transistors)):
        figures += [(f"{name}_{frequency_label(at)}_nv", 1e9 * spot_density(freq, density, at), ".3f")
                    for at in SPOT_FREQUENCIES]
        figures.append((f"{name}_total_uv", 1e6 * total(freq, density), ".3f"))
    return figures


# CSV FILES

def write_csv(path, columns, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(columns)
        writer.writerows([f"{value:.9g}" if isinstance(value, float) else value for value in row]
                         for row in rows)


def read_csv(path, columns):
    """Rows of a CSV file with exactly these columns, as a dict of float arrays."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(field.strip() for field in lines[0]) != tuple(columns):
        raise MeasureError(f"{path}: the header is not {','.join(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {len(columns)}")
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(columns)}


# RECORDS IN A RUN FOLDER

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

    # Resampled on an even grid, because ngspice steps are uneven.
    grid = np.linspace(time[0], time[-1], min(time.size, WAVE_ROWS))
    write_csv(folder / "staircase_wave.csv", WAVE_COLUMNS,
              zip(1e6 * grid, np.interp(grid, time, wave_current), 1e3 * np.interp(grid, time, wave_vod)))
    return [("gain_mv_per_a", 1e3 * slope, ".5f"),
            ("offset_mv", 1e3 * intercept, ".3g"),
            ("linearity_pct", abs(worst(deviation)), ".3g")]


def analyse_spectrum(folder):
    freq, (model,) = wrdata.read(folder / "model_spectrum.txt", 1)
    transistor_freq, (transistors,) = wrdata.read(folder / "transistor_spectrum.txt", 1)
    if freq.shape != transistor_freq.shape or not np.allclose(freq, transistor_freq):
        raise MeasureError("the model and transistor sweeps differ")
    write_csv(folder / "spectrum.csv", SPECTRUM_COLUMNS, zip(freq, 1e9 * model, 1e9 * transistors))
    return noise_figures(freq, model, transistors)


def analyse_calibration(folder, sample, seed, vos):
    (current, vod, vshunt), _ = staircase_steps(folder)
    stored, before, after = calibration(current, vod, vshunt)
    write_csv(folder / "calibration.csv", CALIBRATION_COLUMNS,
              [(sample, seed, 1e6 * vos, 1e3 * stored, before, after)])
    return [("vos_uv", 1e6 * vos, ".2f"),
            ("stored_mv", 1e3 * stored, ".4f"),
            ("error_before_pct", before, ".4f"),
            ("error_after_pct", after, ".4f")]


def switch_settings(config=SIGNOFF_CONFIG, bench=SWITCH_BENCH):
    """The measure.rangeswitch options of the sign-off bench, so the record is judged as sign-off judges."""
    config = Path(config)
    try:
        benches = tomllib.loads(config.read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config}: cannot read ({error})") from None
    posts = [entry.get("post", "") for entry in benches if entry.get("name") == bench]
    words = shlex.split(posts[0]) if len(posts) == 1 else []
    if "measure.rangeswitch" not in words:
        raise MeasureError(f"{config}: no {bench} bench whose post runs measure.rangeswitch")
    try:
        settings = rangeswitch.parser().parse_args(words[words.index("measure.rangeswitch") + 1:])
    except SystemExit:
        raise MeasureError(f"{config}: the post of {bench} is not a measure.rangeswitch command") from None
    if len(settings.gains) != 2:
        raise MeasureError(f"{config}: the post of {bench} gives {len(settings.gains)} gains, not two")
    return settings


def analyse_switch(folder, settings=None):
    settings = settings or switch_settings()
    time, (vod, vshunt) = wrdata.read(folder / "switch.txt", 2)
    results, step = rangeswitch.switch_times(time, vod, vshunt, SWITCH_EDGES, settings.gains, settings.reach,
                                             settings.band_volts, settings.hold, settings.before)
    (up, step_up), (down, step_down) = results
    shunt = step / (settings.gains[1] - settings.gains[0])
    write_csv(folder / "switch.csv", SWITCH_COLUMNS,
              [(1e3 * shunt, 1e3 * step, 1e6 * up, 1e6 * down, 1e6 * max(up, down), 1e3 * step_up,
                1e3 * step_down)])
    grid = np.linspace(time[0], time[-1], min(time.size, WAVE_ROWS))
    write_csv(folder / "switch_wave.csv", SWITCH_WAVE_COLUMNS, zip(1e6 * grid, 1e3 * np.interp(grid, time, vod)))
    return [("up_us", 1e6 * up, ".3f"),
            ("down_us", 1e6 * down, ".3f"),
            ("switch_us", 1e6 * max(up, down), ".3f"),
            ("step_up_mv", 1e3 * step_up, ".2f"),
            ("step_down_mv", 1e3 * step_down, ".2f")]


def run_staircase(args):
    check_run_range(args.range)
    folder, header, netlist = modelbench.signoff_run()
    modelbench.fit_model(folder, header, netlist)
    modelbench.run_deck("records_staircase", folder, header, netlist)
    return analyse_staircase(folder, args.range)


def run_spectrum(args):
    check_run_range(args.range)
    folder, header, netlist = modelbench.signoff_run()
    modelbench.fit_model(folder, header, netlist)
    modelbench.run_deck("records_spectrum", folder, header, netlist)
    return analyse_spectrum(folder)


def run_calibration(args):
    check_run_range("A")
    folder, header, netlist = modelbench.signoff_run()
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed.isdigit():
        raise MeasureError("the calibration record runs on mismatch samples only; run it with --samples N")
    place = PLACE.match(folder.name)
    if not place or not place.group("sample"):
        raise MeasureError(f"run folder {folder.name} is not CORNER_vrail_V_sample_N; "
                           "run it with --at vrail=V and --samples N")
    fitted, _ = modelbench.fit_model(folder, header, netlist)
    modelbench.run_deck("records_staircase", folder, header, netlist)
    return analyse_calibration(folder, int(place.group("sample")), int(seed), fitted["vos"])


def run_switch(args):
    # The deck drives gsel itself and starts in range A, where the model is fitted.
    check_run_range("A")
    settings = switch_settings()
    folder, header, netlist = modelbench.signoff_run()
    modelbench.fit_model(folder, header, netlist)
    modelbench.run_deck("records_switch", folder, header, netlist)
    return analyse_switch(folder, settings)


# REPORT
# Each record is a bench of CONFIG. Its copies go to the folder of its place (copy_name) under
# its file names, so range B's files carry the same names as range A's in a folder of their own.
RECORDS = {
    "staircase": ("A", ("staircase.csv", "staircase_wave.csv")),
    "spectrum": ("A", ("spectrum.csv",)),
    "calibration": ("A", ("calibration.csv",)),
    "staircase_b": ("B", ("staircase.csv", "staircase_wave.csv")),
    "spectrum_b": ("B", ("spectrum.csv",)),
    "switch": ("A", ("switch.csv", "switch_wave.csv")),
}
FILE_COLUMNS = {
    "staircase.csv": STAIRCASE_COLUMNS,
    "staircase_wave.csv": WAVE_COLUMNS,
    "spectrum.csv": SPECTRUM_COLUMNS,
    "calibration.csv": CALIBRATION_COLUMNS,
    "switch.csv": SWITCH_COLUMNS,
    "switch_wave.csv": SWITCH_WAVE_COLUMNS,
}
PLACED_OPTIONS = ("gsel", "vrail")


def vrail_text(value):
    return f"{float(value):g}"


def parse_place(name):
    """(corner, range, vrail, sample) of a run folder such as ss_cold_gsel_1.0_vrail_0.75, else None."""
    match = PLACE.match(name)
    if not match:
        return None
    sample = match.group("sample")
    return (match.group("corner"), range_of(match.group("gsel")), vrail_text(match.group("vrail")),
            None if sample is None else int(sample))


def copy_name(place):
    """Folder of a place's copies: CORNER_vrail_V in range A, CORNER_gsel_1_vrail_V in range B."""
    corner, range_name, vrail, _ = place
    if range_name == "A":
        return f"{corner}_vrail_{vrail}"
    return f"{corner}_gsel_{GSEL[range_name]:g}_vrail_{vrail}"


def planned_places(command):
    """Places that a signoff sim command runs, in the order of its corners, ranges, rail ends and samples."""
    words = command.split()
    corners, values, samples = None, {}, 0
    for i, word in enumerate(words):
        given = words[i + 1] if i + 1 < len(words) else None
        if word in ("--corner", "--at", "--samples") and given is None:
            raise MeasureError(f"{word} without a value in {command!r}")
        if word == "--corner":
            corners = given.split(",")
        elif word == "--at":
            name, _, listed = given.partition("=")
            if name not in PLACED_OPTIONS or not listed:
                raise MeasureError(f"--at {given} in {command!r}: the report places runs by "
                                   f"{' and '.join(PLACED_OPTIONS)} alone")
            try:
                values[name] = [float(value) for value in listed.split(",")]
            except ValueError:
                raise MeasureError(f"--at {given} in {command!r}: not a list of numbers") from None
        elif word == "--samples":
            if not given.isdigit():
                raise MeasureError(f"--samples {given} in {command!r}: not a count")
            samples = int(given)
    if not corners or "vrail" not in values:
        raise MeasureError(f"{command!r} names no --corner or no --at vrail")
    return [(corner, range_of(gsel), vrail_text(vrail), sample)
            for corner in corners for gsel in values.get("gsel", [0.0]) for vrail in values["vrail"]
            for sample in (range(1, samples + 1) if samples else [None])]


def run_places(runs, bench):
    """Run folders of a bench by place."""
    folder = Path(runs) / f"{RUNS_PREFIX}{bench}" / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no runs of {bench}; run make records")
    found = {}
    for path in sorted(folder.iterdir()):
        place = parse_place(path.name) if path.is_dir() else None
        if place:
            found[place] = path
    return found


def run_failure(folder, files):
    """Why a run gave no record, or None. The command's own error wins over a missing file."""
    if folder is None:
        return "no run folder, so the run never started"
    try:
        log = (folder / "command.log").read_text(errors="replace")
    except OSError:
        log = ""
    errors = [line.split("error:", 1)[1].strip() for line in log.splitlines() if "error:" in line]
    if errors:
        return errors[-1].replace(f"{ROOT}/", "")
    for name in files:
        if not (folder / name).exists():
            return f"the run wrote no {name}"
    return None


def copy_text(source, target):
    try:
        text = source.read_text()
    except OSError as error:
        raise MeasureError(f"{source}: cannot read ({error.strerror})") from None
    target.write_text(text)


def collect(runs, copies, commands):
    """Copy the CSV files of every planned run into copies, and list the runs that gave none in FAILURES.

    Copies of a planned place are removed first, so a failed run leaves no older copy behind.
    """
    copies = Path(copies)
    copies.mkdir(parents=True, exist_ok=True)
    failures = []
    for record, (range_name, files) in RECORDS.items():
        found = run_places(runs, record)
        planned = planned_places(commands[record])
        for place in planned:
            if place[1] != range_name:
                raise MeasureError(f"{commands[record]!r} runs range {place[1]}, but {record} is a "
                                   f"range {range_name} record")
            if (record == "calibration") != (place[3] is not None):
                raise MeasureError(f"{commands[record]!r}: only the calibration runs on mismatch samples")
            for name in files:
                (copies / copy_name(place) / name).unlink(missing_ok=True)

        samples = {}
        for place in planned:
            folder = found.get(place)
            reason = run_failure(folder, files)
            if reason:
                failures.append((record, *place, reason))
                continue
            target = copies / copy_name(place)
            target.mkdir(parents=True, exist_ok=True)
            if record == "calibration":
                row = read_csv(folder / "calibration.csv", CALIBRATION_COLUMNS)
                if row["sample"].size != 1 or row["sample"][0] != place[3]:
                    raise MeasureError(f"{folder}/calibration.csv: not the one row of sample {place[3]}")
                samples.setdefault(target, []).append([row[name][0] for name in CALIBRATION_COLUMNS])
                continue
            for name in files:
                read_csv(folder / name, FILE_COLUMNS[name])
                copy_text(folder / name, target / name)

        for target, rows in samples.items():
            rows.sort()
            write_csv(target / "calibration.csv", CALIBRATION_COLUMNS,
                      [(int(row[0]), int(row[1]), *row[2:]) for row in rows])

    with open(copies / FAILURES, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(FAILURE_COLUMNS)
        writer.writerows([(record, corner, range_name, vrail, "" if sample is None else sample, reason)
                          for record, corner, range_name, vrail, sample, reason in failures])


def read_failures(copies):
    """The runs that gave no record, as {(record, place): reason}, from FAILURES."""
    path = Path(copies) / FAILURES
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror}); run make records") from None
    if not lines or tuple(lines[0]) != FAILURE_COLUMNS:
        raise MeasureError(f"{path}: the header is not {','.join(FAILURE_COLUMNS)}")
    failures = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(FAILURE_COLUMNS) or fields[0] not in RECORDS or fields[2] not in GSEL \
                or not fields[5].strip() or not (fields[4] == "" or fields[4].isdigit()):
            raise MeasureError(f"{path}:{number}: not a failure of a record")
        record, corner, range_name, vrail, sample, reason = fields
        place = (corner, range_name, vrail_text(vrail), int(sample) if sample else None)
        failures[(record, place)] = reason
    return failures


def read_commands(copies):
    """The signoff sim command of each record, as make records ran it."""
    path = Path(copies) / COMMANDS
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror}); run make records") from None
    commands = {}
    for line in lines:
        words = line.split()
        if CONFIG not in words or words.index(CONFIG) + 1 >= len(words):
            raise MeasureError(f"{path}: not a signoff sim command of {CONFIG}: {line!r}")
        commands[words[words.index(CONFIG) + 1]] = line
    missing = [record for record in RECORDS if record not in commands]
    if missing:
        raise MeasureError(f"{path}: no command for {', '.join(missing)}")
    return commands


def outcomes(copies, record, command, failures):
    """(place, data of the record's first file) of every planned run that gave one, and (place, reason)
    of every one that did not."""
    name = RECORDS[record][1][0]
    done, missed = [], []
    for place in planned_places(command):
        if (record, place) in failures:
            missed.append((place, failures[(record, place)]))
        elif record == "calibration":
            data = read_csv(Path(copies) / copy_name(place) / name, FILE_COLUMNS[name])
            row = np.flatnonzero(data["sample"] == place[3])
            if row.size != 1:
                raise MeasureError(f"{copy_name(place)}/{name}: no single row of sample {place[3]}")
            done.append((place, {column: values[row] for column, values in data.items()}))
        else:
            done.append((place, read_csv(Path(copies) / copy_name(place) / name, FILE_COLUMNS[name])))
    return done, missed


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   {'*' if i == 0 else ' '} - {cell}" for i, cell in enumerate(row)]
    return lines + [""]


def place_text(place):
    corner, _, vrail, sample = place
    return f"{corner}, {vrail} V" + ("" if sample is None else f", sample {sample}")


def results(header, rows, missed):
    """The table of the runs that gave a record, and a plain list of those that did not."""
    lines = table(header, rows) if rows else ["No run of this record gave a result.", ""]
    if missed:
        lines += ["These runs gave no record:", ""]
        lines += [f"- {place_text(place)}: ``{reason}``" for place, reason in missed]
        lines.append("")
    return lines


def command_block(command):
    return ["Command::", "", f"   {command}", ""]


def staircase_rows(done, range_name):
    rows = []
    for (corner, _, vrail, _), data in done:
        slope, intercept, deviation = linearity(data["current_a"], 1e-3 * data["vod_mv"])
        check_gain(slope, range_name)
        rows.append([corner, f"{vrail} V", f"{1e3 * slope:.5f}", f"{1e3 * intercept:.3g}",
                     f"{abs(worst(deviation)):.2g}"])
    return rows


STAIRCASE_HEADER = ["Corner", "Rail", "Gain, mV/A", "Line at 0 A, mV", "Linearity, % of 500 mV"]


def spectrum_lines(done, missed):
    model_rows, transistor_rows, at_spot = [], [], []
    spot = frequency_label(1e6)
    for (corner, _, vrail, _), data in done:
        figures = dict((name, value) for name, value, _ in
                       noise_figures(data["frequency_hz"], 1e-9 * data["model_nv"], 1e-9 * data["transistor_nv"]))
        for name, rows in (("model", model_rows), ("transistor", transistor_rows)):
            rows.append([corner, f"{vrail} V",
                         *[f"{figures[f'{name}_{frequency_label(at)}_nv']:.2f}" for at in SPOT_FREQUENCIES],
                         f"{figures[f'{name}_total_uv']:.2f}"])
            at_spot.append((figures[f"{name}_{spot}_nv"], name, corner, vrail))
    header = ["Corner", "Rail", *[frequency_label(at).replace("khz", " kHz").replace("mhz", " MHz")
                                  for at in SPOT_FREQUENCIES], "Total, uVrms"]
    lines = [
        "Model channel:",
        "",
        *results(header, model_rows, []),
        "Transistor channel:",
        "",
        *results(header, transistor_rows, missed),
    ]
    if at_spot:
        density, name, corner, vrail = max(at_spot)
        verdict = "within" if density <= NOISE_LIMIT else "above"
        lines += [f"The highest density at 1 MHz is {density:.2f} nV/rtHz ({name} channel, {corner}, {vrail} V), "
                  f"{verdict} the specification's {NOISE_LIMIT:g} nV/rtHz.", ""]
    return lines


def switch_rows(done):
    rows = []
    for (corner, _, vrail, _), data in done:
        later = data["switch_us"][0]
        status = "met" if later <= 1e6 * SWITCH_LIMIT else f"missed, over {1e6 * SWITCH_LIMIT:g} us"
        rows.append([corner, f"{vrail} V", f"{data['step_mv'][0]:.2f}", f"{data['step_up_mv'][0]:.2f}",
                     f"{data['step_down_mv'][0]:.2f}", f"{data['up_us'][0]:.3f}", f"{data['down_us'][0]:.3f}",
                     f"{later:.3f}", status])
    return rows


def report(copies, commands):
    copies = Path(copies)
    failures = read_failures(copies)
    settings = switch_settings()
    periods = math.floor((DWELL - SETTLE) * RIPPLE + 1e-9)
    span = "one whole ripple period" if periods == 1 else f"{periods} whole ripple periods"
    currents = {name: staircase_currents(name) for name in GAINS}
    text = [
        ".. This page is written by ``python3 -m measure.records report`` after the runs of ``make records``.",
        ".. Edit measure/records.py or the benches, not this page.",
        "",
        "Model records",
        "=============",
        "",
        "The records run the fitted OTA model (model/vitsa_ota.va) in the channel, with the feedback "
        "network vitsa_fbnet and the 2 pF ADC load, for runs that are too long for CI.",
        "Each run first fits the model to block runs of the transistor channel at its own corner, rail end "
        "and range (measure.modelbench), so no fit is shared between runs.",
        "The transistor runs use the sign-off netlists, with every block extracted from its layout.",
        f"The records are defined in {CONFIG}, which includes signoff/vitsa.toml and lies outside signoff/, "
        "so CI does not run them.",
        "``make records`` runs the commands given under each record and then writes this page, also when a "
        "run fails, and exits with an error after it if one did.",
        "A run that gave no record is listed under its table with the error that stopped it.",
        "The data of every table is kept as CSV files in build/records/CORNER_vrail_V/ for range A and the "
        "range switch, and in build/records/CORNER_gsel_1_vrail_V/ for range B, under the same file names.",
        "",
    ]

    # STAIRCASE
    done, missed = outcomes(copies, "staircase", commands["staircase"], failures)
    text += [
        "Staircase",
        "---------",
        "",
        f"The rail current steps from {currents['A'][0]:g} to +{currents['A'][-1]:g} A in "
        f"{currents['A'][1] - currents['A'][0]:g} A steps of {DWELL * 1e6:g} us with 20 ns edges, "
        "and the rail carries 20 mVpp of ripple at 1 MHz (benches/records_staircase.sp).",
        f"The settled output of each step is its mean over {span} from {SETTLE * 1e6:g} us after the edge.",
        "We fit a least-squares line to the settled output against the rail current.",
        f"The linearity is the largest deviation from that line, in % of the {FULL_SCALE * 1e3:g} mV full scale.",
        f"The gain of an ideal channel is {1e3 * GAINS['A'] * SHUNT:g} mV/A, {GAINS['A']:g} V/V on the "
        "0.1 mOhm shunt.",
        "The model has no nonlinearity and no output limit of its own, so this record does not cover the "
        "swing limits of the transistor channel, which the sign-off's channel and margins benches judge.",
        "",
        *results(STAIRCASE_HEADER, staircase_rows(done, "A"), missed),
        *command_block(commands["staircase"]),
    ]

    # SPECTRUM
    done, missed = outcomes(copies, "spectrum", commands["spectrum"], failures)
    text += [
        "Noise spectrum",
        "--------------",
        "",
        "The input-referred noise density is taken at a source in the rail-side Kelvin lead, as in "
        "benches/noise.sp, from 100 Hz to 10 MHz at 50 points a decade.",
        "The same deck (benches/records_spectrum.sp) holds the transistor channel and the model channel, "
        "so both sweeps share their points.",
        f"The total is integrated from {TOTAL_BAND[0] / 1e3:g} kHz to {TOTAL_BAND[1] / 1e6:g} MHz, "
        "with the power density taken as a power law between points.",
        "Densities are in nV/rtHz.",
        "",
        *spectrum_lines(done, missed),
        *command_block(commands["spectrum"]),
    ]

    # CALIBRATION
    done, missed = outcomes(copies, "calibration", commands["calibration"], failures)
    rows = [[corner, f"{vrail} V", f"{data['sample'][0]:.0f}", f"{data['seed'][0]:.0f}",
             f"{data['vos_uv'][0]:.1f}", f"{data['stored_mv'][0]:.3f}",
             f"{data['error_before_pct'][0]:.3f}", f"{data['error_after_pct'][0]:.3f}"]
            for (corner, _, vrail, _), data in done]
    text += [
        "Calibration",
        "-----------",
        "",
        "The system stores the channel's output at zero rail current and subtracts it from later samples.",
        "For each of signoff's fixed-seed mismatch samples named in the table, the model is fitted to that "
        "sample's transistor runs, so its offset vos is the sample's own, and then run through the staircase above.",
        "The stored output is the settled output of the 0 A step.",
        f"The errors are the worst settled difference from {IDEAL_GAIN:g} times the shunt voltage over "
        f"the staircase, before and after the stored output is subtracted, in % of {FULL_SCALE * 1e3:g} mV.",
        "Note that the feedback network of the model channel takes its mismatch from the same seed but "
        "in another device order than the transistor run, so it is not the same draw.",
        "",
        *results(["Corner", "Rail", "Sample", "Seed", "vos, uV", "Stored, mV",
                  "Error before, %", "Error after, %"], rows, missed),
        *command_block(commands["calibration"]),
    ]

    # STAIRCASE IN RANGE B
    done, missed = outcomes(copies, "staircase_b", commands["staircase_b"], failures)
    text += [
        "Staircase in range B",
        "--------------------",
        "",
        f"With gsel at 1 the same deck steps the rail current through {CURRENT_SCALE['B']:g} times range A's "
        f"currents, from {currents['B'][0]:g} to +{currents['B'][-1]:g} A in "
        f"{currents['B'][1] - currents['B'][0]:g} A steps of {DWELL * 1e6:g} us with 20 ns edges, "
        "with the same ripple on the rail.",
        "The model is fitted in range B, and the settled outputs, the line and the linearity are taken as in "
        "range A.",
        f"The gain of an ideal channel is {1e3 * GAINS['B'] * SHUNT:g} mV/A, {GAINS['B']:g} V/V on the "
        "0.1 mOhm shunt.",
        f"A run whose gain is not within {100 * GAIN_WINDOW:g} % of that fails, because it ran in the wrong "
        "range or with a dead or swapped output.",
        "",
        *results(STAIRCASE_HEADER, staircase_rows(done, "B"), missed),
        *command_block(commands["staircase_b"]),
    ]

    # SPECTRUM IN RANGE B
    done, missed = outcomes(copies, "spectrum_b", commands["spectrum_b"], failures)
    text += [
        "Noise spectrum in range B",
        "-------------------------",
        "",
        "The spectrum record runs again with gsel at 1, with the model fitted in range B.",
        f"Both channels must first show a gain at 1 MHz within a factor of two of {GAINS['B']:g}.",
        "Densities are in nV/rtHz.",
        "",
        *spectrum_lines(done, missed),
        *command_block(commands["spectrum_b"]),
    ]

    # RANGE SWITCH
    done, missed = outcomes(copies, "switch", commands["switch"], failures)
    low, high = settings.gains
    text += [
        "Range switch",
        "------------",
        "",
        "gsel switches the model channel to range B and back at a steady rail current of 100 A "
        "(benches/records_switch.sp), as the sign-off bench rangeswitch does with the transistor channel.",
        f"gsel is driven through 1 kOhm with 10 ns edges at {1e6 * SWITCH_EDGES[0]:g} and "
        f"{1e6 * SWITCH_EDGES[1]:g} us, and the run ends {1e6 * (SWITCH_EDGES[1] - SWITCH_EDGES[0]):g} us "
        "after the second edge.",
        "The rail keeps its 20 mVpp of ripple at 1 MHz, because the switch moves the common mode of the OTA "
        "inputs and any ripple that the new tap ratio turns differential falls into the band.",
        "The model is fitted in range A, where the run starts from its operating point, and keeps that fit "
        "in range B.",
        f"Each edge is measured by measure.rangeswitch with the sign-off bench's settings: the output must step "
        f"by ({high:g} - {low:g}) times the shunt voltage within {100 * settings.reach:g} %, and the switch "
        f"time is when it last enters a band of {1e3 * settings.band_volts:g} mV "
        f"({100 * settings.band_volts / FULL_SCALE:g} % of {1e3 * FULL_SCALE:g} mV) around "
        f"its final value, the mean of the last {1e9 * settings.hold:g} ns before the next edge or the end.",
        f"The later edge is held to the {1e6 * SWITCH_LIMIT:g} us of the sign-off row range_switch.",
        "Steps are in mV and times in us.",
        "",
        *results(["Corner", "Rail", "Expected step", "Step to B", "Step to A", "To B", "To A", "Later",
                  "Status"], switch_rows(done), missed),
        *command_block(commands["switch"]),
    ]
    return "\n".join(text).rstrip("\n") + "\n"


def run_report(args):
    commands = read_commands(args.copies)
    if not args.from_copies:
        collect(args.runs, args.copies, commands)
    text = report(args.copies, commands)
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    return []


# COMMAND LINE

def parser():
    result = argparse.ArgumentParser(
        prog="measure.records",
        description="Records of the fitted OTA model in the channel, run as signoff command benches "
                    f"of {CONFIG}, and the report that gathers them.")
    commands = result.add_subparsers(dest="record", required=True)
    staircase = commands.add_parser("staircase", help="linearity under the rail-current staircase, under signoff")
    spectrum = commands.add_parser("spectrum", help="noise spectrum of the model and transistor channels, "
                                                    "under signoff")
    for record, run in ((staircase, run_staircase), (spectrum, run_spectrum)):
        record.add_argument("--range", type=str.upper, choices=sorted(GAINS), default="A",
                            help="range of the record, which the run's gsel must select (default A)")
        record.set_defaults(run=run)
    commands.add_parser("calibration", help="zero-current calibration of a mismatch sample, under signoff") \
        .set_defaults(run=run_calibration)
    commands.add_parser("switch", help="switch to range B and back at 100 A, under signoff") \
        .set_defaults(run=run_switch)
    reporting = commands.add_parser("report", help="copy the runs' CSV files and write the report")
    reporting.add_argument("--runs", default=str(ROOT / "build" / "signoff"),
                           help="folder of the signoff sim runs (default build/signoff)")
    reporting.add_argument("--copies", default=str(ROOT / "build" / "records"),
                           help=f"folder of the copies, {COMMANDS} and {FAILURES} (default build/records)")
    reporting.add_argument("--output", default=str(ROOT / "doc" / "records.rst"),
                           help="report to write (default doc/records.rst)")
    reporting.add_argument("--from-copies", action="store_true",
                           help="write the report from the copies alone")
    reporting.set_defaults(run=run_report)
    return result


def main(argv=None):
    return cli.run(parser(), lambda args: args.run(args), argv, logs=False)


if __name__ == "__main__":
    sys.exit(main())
