import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, cli, modelbench, wrdata

ROOT = Path(__file__).resolve().parent.parent

# STAIRCASE OF benches/records_staircase.sp
DWELL = 2e-6              # s, each rail-current step
STEPS = 56                # -50 to 500 A in 10 A steps
SETTLE = 0.9e-6           # s after an edge before the output is averaged
RIPPLE = 1e6              # Hz, rail ripple
CURRENT_TOLERANCE = 0.01  # A, on a step's current
IDEAL_GAIN = 10.0         # V/V, shunt to output
FULL_SCALE = 0.5          # V, differential output
WAVE_ROWS = 5000

# SPECTRUM OF benches/records_spectrum.sp
SPOT_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7)  # Hz
TOTAL_BAND = (1e3, 2e6)                        # Hz

# CSV FILES
STAIRCASE_COLUMNS = ("current_a", "vod_mv", "line_mv", "deviation_pct")
WAVE_COLUMNS = ("time_us", "current_a", "vod_mv")
SPECTRUM_COLUMNS = ("frequency_hz", "model_nv", "transistor_nv")
CALIBRATION_COLUMNS = ("sample", "seed", "vos_uv", "stored_mv", "error_before_pct", "error_after_pct")

# RUN FOLDERS
CONFIG = "records/vitsa_records.toml"
RUNS_PREFIX = "vitsa_records.sim."
BENCHES = ("staircase", "spectrum", "calibration")
PLACE = re.compile(r"^(?P<corner>\w+?)_vrail_(?P<vrail>\d+(?:\.\d+)?)(?:_sample_(?P<sample>\d+))?$")
COMMANDS = "commands.txt"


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

def staircase_steps(folder):
    """Settled current, vod and vshunt of every step, and the waveform, from staircase.txt."""
    time, (vod, vshunt, current) = wrdata.read(folder / "staircase.txt", 3)
    windows = step_windows(time)
    check_flat(time, current, windows)
    steps = tuple(settled(time, values, windows) for values in (current, vod, vshunt))
    return steps, (time, current, vod)


def analyse_staircase(folder):
    (current, vod, _), (time, wave_current, wave_vod) = staircase_steps(folder)
    slope, intercept, deviation = linearity(current, vod)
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


def run_staircase(args):
    folder, header, netlist = modelbench.signoff_run()
    modelbench.fit_model(folder, header, netlist)
    modelbench.run_deck("records_staircase", folder, header, netlist)
    return analyse_staircase(folder)


def run_spectrum(args):
    folder, header, netlist = modelbench.signoff_run()
    modelbench.fit_model(folder, header, netlist)
    modelbench.run_deck("records_spectrum", folder, header, netlist)
    return analyse_spectrum(folder)


def run_calibration(args):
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


# REPORT

def run_places(runs, bench):
    """Run folders of a bench by (corner, vrail, sample), sample None without mismatch."""
    folder = Path(runs) / f"{RUNS_PREFIX}{bench}" / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no runs of {bench}; run make records")
    found = {}
    for path in sorted(folder.iterdir()):
        place = PLACE.match(path.name)
        if path.is_dir() and place:
            sample = place.group("sample")
            found[(place.group("corner"), place.group("vrail"), sample and int(sample))] = path
    if not found:
        raise MeasureError(f"{folder}: no run folders")
    return found


def copy_text(source, target):
    try:
        text = source.read_text()
    except OSError as error:
        raise MeasureError(f"{source}: cannot read ({error.strerror})") from None
    target.write_text(text)


def collect(runs, copies):
    """Copy the CSV files of every run into copies/CORNER_vrail_V/, merging the calibration samples."""
    copies = Path(copies)
    places = set()
    for (corner, vrail, _), folder in run_places(runs, "staircase").items():
        target = copies / f"{corner}_vrail_{vrail}"
        target.mkdir(parents=True, exist_ok=True)
        read_csv(folder / "staircase.csv", STAIRCASE_COLUMNS)
        read_csv(folder / "staircase_wave.csv", WAVE_COLUMNS)
        copy_text(folder / "staircase.csv", target / "staircase.csv")
        copy_text(folder / "staircase_wave.csv", target / "staircase_wave.csv")
        places.add((corner, vrail, "staircase"))

    for (corner, vrail, _), folder in run_places(runs, "spectrum").items():
        target = copies / f"{corner}_vrail_{vrail}"
        target.mkdir(parents=True, exist_ok=True)
        read_csv(folder / "spectrum.csv", SPECTRUM_COLUMNS)
        copy_text(folder / "spectrum.csv", target / "spectrum.csv")
        places.add((corner, vrail, "spectrum"))

    samples = {}
    for (corner, vrail, sample), folder in run_places(runs, "calibration").items():
        if sample is None:
            raise MeasureError(f"{folder}: a calibration run without mismatch")
        row = read_csv(folder / "calibration.csv", CALIBRATION_COLUMNS)
        if row["sample"].size != 1 or row["sample"][0] != sample:
            raise MeasureError(f"{folder}/calibration.csv: not the one row of sample {sample}")
        samples.setdefault((corner, vrail), []).append([row[name][0] for name in CALIBRATION_COLUMNS])
    for (corner, vrail), rows in samples.items():
        target = copies / f"{corner}_vrail_{vrail}"
        target.mkdir(parents=True, exist_ok=True)
        rows.sort()
        write_csv(target / "calibration.csv", CALIBRATION_COLUMNS,
                  [(int(row[0]), int(row[1]), *row[2:]) for row in rows])
        places.add((corner, vrail, "calibration"))
    return places


def copied_places(copies):
    """(corner, vrail, record) for every CSV file kept in copies."""
    places = set()
    for folder in Path(copies).iterdir():
        place = PLACE.match(folder.name)
        if folder.is_dir() and place and not place.group("sample"):
            for record in BENCHES:
                if (folder / f"{record}.csv").exists():
                    places.add((place.group("corner"), place.group("vrail"), record))
    return places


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
    missing = [bench for bench in BENCHES if bench not in commands]
    if missing:
        raise MeasureError(f"{path}: no command for {', '.join(missing)}")
    return commands


def order(places, record, command):
    """Places of a record, with the corners in the order that the command names them."""
    found = {(corner, vrail) for corner, vrail, kind in places if kind == record}
    if not found:
        raise MeasureError(f"no {record} record")
    words = command.split()
    named = words[words.index("--corner") + 1].split(",") if "--corner" in words[:-1] else []
    return sorted(found, key=lambda place: (named.index(place[0]) if place[0] in named else len(named),
                                            place[0], float(place[1])))


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   {'*' if i == 0 else ' '} - {cell}" for i, cell in enumerate(row)]
    return lines + [""]


def report(copies, places, commands):
    copies = Path(copies)
    text = [
        ".. This page is written by ``python3 -m measure.records report`` after the runs of ``make records``.",
        ".. Edit measure/records.py or the benches, not this page.",
        "",
        "Model records",
        "=============",
        "",
        "The records run the fitted OTA model (model/vitsa_ota.va) in the channel, with the feedback "
        "network vitsa_fbnet and the 2 pF ADC load, for runs that are too long for CI.",
        "Each run first fits the model to block runs of the transistor channel at its own corner and rail "
        "end (measure.modelbench), so no fit is shared between runs.",
        "The transistor runs use the sign-off netlists, with every block extracted from its layout.",
        f"The records are defined in {CONFIG}, which includes signoff/vitsa.toml and lies outside signoff/, "
        "so CI does not run them.",
        "``make records`` runs the commands given under each record and then writes this page.",
        "The data of every table is kept as CSV files in build/records/CORNER_vrail_V/.",
        "",
    ]

    # STAIRCASE
    rows = []
    for corner, vrail in order(places, "staircase", commands["staircase"]):
        data = read_csv(copies / f"{corner}_vrail_{vrail}" / "staircase.csv", STAIRCASE_COLUMNS)
        slope, intercept, deviation = linearity(data["current_a"], 1e-3 * data["vod_mv"])
        rows.append([corner, f"{vrail} V", f"{1e3 * slope:.5f}", f"{1e3 * intercept:.3g}",
                     f"{abs(worst(deviation)):.2g}"])
    periods = math.floor((DWELL - SETTLE) * RIPPLE + 1e-9)
    span = "one whole ripple period" if periods == 1 else f"{periods} whole ripple periods"
    text += [
        "Staircase",
        "---------",
        "",
        f"The rail current steps from -50 to +500 A in 10 A steps of {DWELL * 1e6:g} us with 20 ns edges, "
        "and the rail carries 20 mVpp of ripple at 1 MHz (benches/records_staircase.sp).",
        f"The settled output of each step is its mean over {span} from {SETTLE * 1e6:g} us after the edge.",
        "We fit a least-squares line to the settled output against the rail current.",
        f"The linearity is the largest deviation from that line, in % of the {FULL_SCALE * 1e3:g} mV full scale.",
        "The gain of an ideal channel is 1 mV/A, 10 V/V on the 0.1 mOhm shunt.",
        "The model has no nonlinearity and no output limit of its own, so this record does not cover the "
        "swing limits of the transistor channel, which the sign-off's channel and margins benches judge.",
        "",
        *table(["Corner", "Rail", "Gain, mV/A", "Line at 0 A, mV", "Linearity, % of 500 mV"], rows),
        "Command::",
        "",
        f"   {commands['staircase']}",
        "",
    ]

    # SPECTRUM
    model_rows, transistor_rows = [], []
    for corner, vrail in order(places, "spectrum", commands["spectrum"]):
        data = read_csv(copies / f"{corner}_vrail_{vrail}" / "spectrum.csv", SPECTRUM_COLUMNS)
        figures = dict((name, value) for name, value, _ in
                       noise_figures(data["frequency_hz"], 1e-9 * data["model_nv"], 1e-9 * data["transistor_nv"]))
        for name, rows in (("model", model_rows), ("transistor", transistor_rows)):
            rows.append([corner, f"{vrail} V",
                         *[f"{figures[f'{name}_{frequency_label(at)}_nv']:.2f}" for at in SPOT_FREQUENCIES],
                         f"{figures[f'{name}_total_uv']:.2f}"])
    header = ["Corner", "Rail", *[frequency_label(at).replace("khz", " kHz").replace("mhz", " MHz")
                                  for at in SPOT_FREQUENCIES], "Total, uVrms"]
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
        "Model channel:",
        "",
        *table(header, model_rows),
        "Transistor channel:",
        "",
        *table(header, transistor_rows),
        "Command::",
        "",
        f"   {commands['spectrum']}",
        "",
    ]

    # CALIBRATION
    rows = []
    for corner, vrail in order(places, "calibration", commands["calibration"]):
        data = read_csv(copies / f"{corner}_vrail_{vrail}" / "calibration.csv", CALIBRATION_COLUMNS)
        for i in range(data["sample"].size):
            rows.append([corner, f"{vrail} V", f"{data['sample'][i]:.0f}", f"{data['seed'][i]:.0f}",
                         f"{data['vos_uv'][i]:.1f}", f"{data['stored_mv'][i]:.3f}",
                         f"{data['error_before_pct'][i]:.3f}", f"{data['error_after_pct'][i]:.3f}"])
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
        *table(["Corner", "Rail", "Sample", "Seed", "vos, uV", "Stored, mV",
                "Error before, %", "Error after, %"], rows),
        "Command::",
        "",
        f"   {commands['calibration']}",
    ]
    return "\n".join(text) + "\n"


def run_report(args):
    places = copied_places(args.copies) if args.from_copies else collect(args.runs, args.copies)
    text = report(args.copies, places, read_commands(args.copies))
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
    commands.add_parser("staircase", help="linearity under the rail-current staircase, under signoff") \
        .set_defaults(run=run_staircase)
    commands.add_parser("spectrum", help="noise spectrum of the model and transistor channels, under signoff") \
        .set_defaults(run=run_spectrum)
    commands.add_parser("calibration", help="zero-current calibration of a mismatch sample, under signoff") \
        .set_defaults(run=run_calibration)
    reporting = commands.add_parser("report", help="copy the runs' CSV files and write the report")
    reporting.add_argument("--runs", default=str(ROOT / "build" / "signoff"),
                           help="folder of the signoff sim runs (default build/signoff)")
    reporting.add_argument("--copies", default=str(ROOT / "build" / "records"),
                           help=f"folder of the copies and {COMMANDS} (default build/records)")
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
