import csv
import re
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.records_calibration import CALIBRATION_COLUMNS
from measure.records_csv import read_csv, write_csv
from measure.records_noise import SPECTRUM_COLUMNS
from measure.records_ranges import GSEL, range_of
from measure.records_staircase import STAIRCASE_COLUMNS, WAVE_COLUMNS
from measure.records_switch import SWITCH_COLUMNS, SWITCH_WAVE_COLUMNS

ROOT = Path(__file__).resolve().parent.parent

# RUN FOLDERS
CONFIG = "records/vitsa_records.toml"
RUNS_PREFIX = "vitsa_records.sim."
PLACE = re.compile(r"^(?P<corner>\w+?)(?:_gsel_(?P<gsel>\d+(?:\.\d+)?))?_vrail_(?P<vrail>\d+(?:\.\d+)?)"
                   r"(?:_sample_(?P<sample>\d+))?$")
PLACED_OPTIONS = ("gsel", "vrail")
COMMANDS = "commands.txt"
FAILURES = "failures.csv"
FAILURE_COLUMNS = ("record", "corner", "range", "vrail", "sample", "reason")

# RECORDS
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


# PLACES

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


def place_values(given, command):
    """Name and values of an --at option, which must place a run."""
    name, _, listed = given.partition("=")
    if name not in PLACED_OPTIONS or not listed:
        raise MeasureError(f"--at {given} in {command!r}: the report places runs by "
                           f"{' and '.join(PLACED_OPTIONS)} alone")
    try:
        return name, [float(value) for value in listed.split(",")]
    except ValueError:
        raise MeasureError(f"--at {given} in {command!r}: not a list of numbers") from None


def command_options(command):
    """Corners, --at values by name and sample count of a signoff sim command."""
    words = command.split()
    corners, values, samples = None, {}, 0
    for i, word in enumerate(words):
        given = words[i + 1] if i + 1 < len(words) else None
        if word in ("--corner", "--at", "--samples") and given is None:
            raise MeasureError(f"{word} without a value in {command!r}")
        if word == "--corner":
            corners = given.split(",")
        elif word == "--at":
            name, listed = place_values(given, command)
            values[name] = listed
        elif word == "--samples":
            if not given.isdigit():
                raise MeasureError(f"--samples {given} in {command!r}: not a count")
            samples = int(given)
    return corners, values, samples


def planned_places(command):
    """Places that a signoff sim command runs, in the order of its corners, ranges, rail ends and samples."""
    corners, values, samples = command_options(command)
    if not corners or "vrail" not in values:
        raise MeasureError(f"{command!r} names no --corner or no --at vrail")
    return [(corner, range_of(gsel), vrail_text(vrail), sample)
            for corner in corners for gsel in values.get("gsel", [0.0]) for vrail in values["vrail"]
            for sample in (range(1, samples + 1) if samples else [None])]


# RUNS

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


# COPIES

def copy_text(source, target):
    try:
        text = source.read_text()
    except OSError as error:
        raise MeasureError(f"{source}: cannot read ({error.strerror})") from None
    target.write_text(text)


def clear_copies(copies, record, command):
    """Planned places of a record, whose copies are removed first, so a failed run leaves no older copy behind."""
    range_name, files = RECORDS[record]
    planned = planned_places(command)
    for place in planned:
        if place[1] != range_name:
            raise MeasureError(f"{command!r} runs range {place[1]}, but {record} is a "
                               f"range {range_name} record")
        if (record == "calibration") != (place[3] is not None):
            raise MeasureError(f"{command!r}: only the calibration runs on mismatch samples")
        for name in files:
            (copies / copy_name(place) / name).unlink(missing_ok=True)
    return planned


def sample_row(folder, sample):
    row = read_csv(folder / "calibration.csv", CALIBRATION_COLUMNS)
    if row["sample"].size != 1 or row["sample"][0] != sample:
        raise MeasureError(f"{folder}/calibration.csv: not the one row of sample {sample}")
    return [row[name][0] for name in CALIBRATION_COLUMNS]


def write_samples(samples):
    """One calibration.csv for each folder, with its samples' rows in order."""
    for target, rows in samples.items():
        rows.sort()
        write_csv(target / "calibration.csv", CALIBRATION_COLUMNS,
                  [(int(row[0]), int(row[1]), *row[2:]) for row in rows])


def collect_record(runs, copies, record, command):
    """Copy the files of every planned run of a record, and return (record, *place, reason) of each
    run that gave none."""
    found = run_places(runs, record)
    planned = clear_copies(copies, record, command)
    files = RECORDS[record][1]
    failures, samples = [], {}
    for place in planned:
        folder = found.get(place)
        reason = run_failure(folder, files)
        if reason:
            failures.append((record, *place, reason))
            continue
        target = copies / copy_name(place)
        target.mkdir(parents=True, exist_ok=True)
        if record == "calibration":
            samples.setdefault(target, []).append(sample_row(folder, place[3]))
            continue
        for name in files:
            read_csv(folder / name, FILE_COLUMNS[name])
            copy_text(folder / name, target / name)
    write_samples(samples)
    return failures


def collect(runs, copies, commands):
    """Copy the CSV files of every planned run into copies, and list the runs that gave none in FAILURES."""
    copies = Path(copies)
    copies.mkdir(parents=True, exist_ok=True)
    failures = []
    for record in RECORDS:
        failures += collect_record(runs, copies, record, commands[record])
    with open(copies / FAILURES, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(FAILURE_COLUMNS)
        writer.writerows([(record, corner, range_name, vrail, "" if sample is None else sample, reason)
                          for record, corner, range_name, vrail, sample, reason in failures])


# INPUTS OF THE REPORT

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
            done.append((place, sample_data(copies, place, name)))
        else:
            done.append((place, read_csv(Path(copies) / copy_name(place) / name, FILE_COLUMNS[name])))
    return done, missed


def sample_data(copies, place, name):
    """The row of a place's sample in the copied calibration file."""
    data = read_csv(Path(copies) / copy_name(place) / name, FILE_COLUMNS[name])
    row = np.flatnonzero(data["sample"] == place[3])
    if row.size != 1:
        raise MeasureError(f"{copy_name(place)}/{name}: no single row of sample {place[3]}")
    return {column: values[row] for column, values in data.items()}
