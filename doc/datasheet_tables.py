import argparse
import csv
import re
import sys
from pathlib import Path

TYPICAL = ("tt vrail=0.9", "tt")  # the rail at 0.9 V, or a row with no rail
FIGURE = re.compile(r"^(\w+) = (\S+)$")
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+_[a-z]+|tt)(?:_gsel_(?P<gsel>\d+(?:\.\d+)?))?"
                        r"(?:_vrail_(?P<vrail>\d+(?:\.\d+)?))?(?:_sample_(?P<sample>\d+))?$")
RANGES = ("A", "B")

# ELECTRICAL CHARACTERISTICS
# parameter, conditions, unit, digits, then for range A and range B the row or printed figure
# (None where the range has no run) and the row whose netlist the figure stands on
CHARACTERISTICS = [
    ("Closed-loop gain", "DC slope over 0 to 50 mV (A) or 0 to 15 mV (B) of shunt voltage", "V/V", 4,
     ("gain", "gain"), ("gain_b", "gain_b")),
    ("Closed-loop gain, mismatch", "50 samples at tt", "V/V", 4,
     ("gain_mismatch", "gain_mismatch"), ("gain_b_mismatch", "gain_b_mismatch")),
    ("Input offset, 3 sigma", "50 samples at tt, before calibration", "mV", 2,
     ("offset", "offset"), None),
    ("Closed-loop -3 dB bandwidth", "2 pF on each output", "MHz", 2,
     ("bw_transistor_mhz", "model_bandwidth"), ("bw_transistor_mhz", "model_bandwidth_b")),
    ("Input noise density", "at 1 MHz", "nV/rtHz", 2,
     ("noise_density", "noise_density"), ("noise_density_b", "noise_density_b")),
    ("Input noise", "1 kHz to 2 MHz", "uVrms", 2,
     ("noise_total", "noise_total"), ("total_uv", "noise_density_b")),
    ("Differential loop phase margin", "", "deg", 1,
     ("loop_pm", "loop_pm"), ("loop_pm_b", "loop_pm_b")),
    ("Common-mode loop phase margin", "", "deg", 1,
     ("cm_pm", "cm_pm"), ("cm_pm_b", "cm_pm_b")),
    ("Settling time", "200 mV output step to 0.5 %", "ns", 0,
     ("settling", "settling"), ("settling_b", "settling_b")),
    ("Linearity", "six-step staircase, % of 500 mV", "%", 4,
     ("linearity_pct", "function"), ("linearity_pct", "function_b")),
    ("Output error", "staircase with ripple, -50 to 500 A (A) or -15 to 150 A (B), % of 500 mV", "%", 3,
     ("function", "function"), ("function_b", "function_b")),
    ("Output common-mode error", "50 samples at tt, 0 and 500 A", "mV", 2,
     ("common_mode_mismatch", "common_mode_mismatch"), None),
    ("Differential PSRR", "at 100 kHz, 30 samples at tt", "dB", 1,
     ("psrr_stretch", "psrr_stretch"), None),
    ("Rail ripple rejection", "at 10 kHz, 50 samples at tt", "dB", 1,
     ("rejection_10khz_db", "ripple_rejection"), ("rejection_10khz_db", "ripple_rejection")),
    ("Rail ripple rejection", "at 100 kHz, 50 samples at tt", "dB", 1,
     ("rejection_100khz_db", "ripple_rejection"), ("rejection_100khz_db", "ripple_rejection")),
    ("Rail ripple rejection", "at 1 MHz, 50 samples at tt", "dB", 1,
     ("rejection_1mhz_db", "ripple_rejection"), ("rejection_1mhz_db", "ripple_rejection")),
    ("Supply current", "five locked corners, limit 1.1 mA at tt", "mA", 3,
     ("idd_ma", "function"), ("idd_ma", "function_b")),
    ("Start-up time", "after a 10 us supply ramp, gsel low", "us", 2,
     ("startup", "startup"), None),
    ("Start-up device current", "% of the reference branch", "%", 4,
     ("startup_off", "startup_off"), None),
    ("Model bandwidth error", "model against transistors", "%", 2,
     ("model_bandwidth", "model_bandwidth"), ("model_bandwidth_b", "model_bandwidth_b")),
]
MODEL_ROWS = ("model_bandwidth", "model_bandwidth_b")  # the model against the transistors of the netlist named

# RANGE SWITCH
# parameter, conditions, unit, digits, row; a row run in both ranges is given for each
SWITCH = [
    ("Range switch time", "gsel edge either way at 100 A, to 2.5 mV", "us", 3, "range_switch"),
    ("Switch on-resistance", "selected switch, worse OTA input", "Ohm", 1, "switch_on_resistance"),
    ("Switch and tap capacitance", "worse OTA input at 1 MHz", "pF", 3, "switch_capacitance"),
    ("Off-switch leakage", "105 C corners", "nA", 3, "switch_leakage"),
]

# signoff names a row "configured" in a models configuration once no cell of its bench is schematic,
# which in signoff/vitsa.toml means every block extracted from its layout.
NETLISTS = {"schematic": "schematic", "configured": "extracted", "layout": "extracted"}

# FITTED MODEL PARAMETERS
PARAMETERS = [
    ("a0", "DC gain a0", "V/V", 0),
    ("fp1_khz", "First pole fp1", "kHz", 2),
    ("fp2_mhz", "Second pole fp2", "MHz", 1),
    ("fz_mhz", "Nulling zero fz (positive in the right half plane)", "MHz", 1),
    ("en_nv", "White input noise en", "nV/rtHz", 2),
    ("fcorner_khz", "Flicker corner fcorner", "kHz", 0),
]


class TableError(Exception):
    pass


def read_values(folder):
    """{row: [(where, value)]} and {row: netlist} from the run's values.csv."""
    path = folder / "spec" / "values.csv"
    try:
        rows = list(csv.DictReader(path.open()))
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    values, netlists = {}, {}
    for number, row in enumerate(rows, 2):
        try:
            values.setdefault(row["row"], []).append((row["where"], float(row["value"])))
            netlist = row["netlist"].strip()
        except (KeyError, TypeError, ValueError, AttributeError):
            raise TableError(f"{path}:{number}: not a row, where, value and netlist") from None
        if not netlist:
            raise TableError(f"{path}:{number}: no netlist")
        netlists.setdefault(row["row"], set()).add(netlist)
    return values, netlists


def netlist_of(netlists, row):
    """The one netlist that every run of a row stood on, as signoff labelled it."""
    found = netlists.get(row)
    if not found:
        raise TableError(f"no netlist for {row}")
    if len(found) > 1:
        raise TableError(f"{row} stood on {' and '.join(sorted(found))} netlists in one run")
    label = next(iter(found))
    if label not in NETLISTS:
        raise TableError(f"{row} stood on an unknown netlist, {label}")
    return NETLISTS[label]


def where_of(name):
    """A run folder's name written as values.csv writes the place, such as 'tt gsel=1 vrail=0.9'."""
    match = RUN_FOLDER.match(name)
    if not match:
        raise TableError(f"run folder {name} is not CORNER[_gsel_G][_vrail_V][_sample_N]")
    words = [match.group("corner")]
    words += [f"{key}={match.group(key)}" for key in ("gsel", "vrail") if match.group(key)]
    if match.group("sample"):
        words.append(f"sample {match.group('sample')}")
    return " ".join(words)


def read_printed(folder, bench, log_name):
    """{figure: [(where, value)]} from what a bench printed in each of its run folders."""
    runs = sorted((folder / "spec" / bench).glob(f"*/{log_name}"))
    if not runs:
        raise TableError(f"{folder}/spec/{bench}: no {log_name}")
    figures = {}
    for log in runs:
        where = where_of(log.parent.name)
        found = [FIGURE.match(line.strip()) for line in log.read_text().splitlines()]
        found = [match for match in found if match]
        if not found:
            raise TableError(f"{log}: no figure printed")
        for match in found:
            figures.setdefault(match.group(1), []).append((where, float(match.group(2))))
    return figures


def in_range(entries, name):
    """The entries of range A (gsel low or not given) or range B (gsel high), gsel taken off the place."""
    kept = []
    for where, value in entries:
        words = where.split()
        gsel = [word for word in words if word.startswith("gsel=")]
        high = bool(gsel) and float(gsel[0].split("=")[1]) > 0.5
        if high == (name == "B"):
            kept.append((" ".join(word for word in words if not word.startswith("gsel=")), value))
    return kept


def span(entries, digits):
    """Least, typical and greatest value as text, the typical one at tt with the rail at 0.9 V."""
    values = [value for _, value in entries]
    if not values:
        raise TableError("no figure to span")
    typical = [value for where, value in entries if where in TYPICAL]
    text = [f"{min(values):.{digits}f}", f"{typical[0]:.{digits}f}" if typical else "",
            f"{max(values):.{digits}f}"]
    return text


def range_cells(values, netlists, source, name, digits):
    """Min, typ and max of one range, and its netlist; blank where the range has no run."""
    if source is None:
        return ["", "", ""], None
    key, row = source
    if key not in values:
        raise TableError(f"no figure {key}")
    entries = in_range(values[key], name)
    if not entries:
        raise TableError(f"no figure {key} in range {name}")
    netlist = netlist_of(netlists, row)
    if row in MODEL_ROWS:
        netlist = f"model against {netlist}"
    return span(entries, digits), netlist


def netlist_text(found):
    """One netlist, or each range's where they differ."""
    named = [(name, netlist) for name, netlist in zip(RANGES, found) if netlist]
    if len({netlist for _, netlist in named}) == 1:
        return named[0][1]
    return ", ".join(f"{netlist} ({name})" for name, netlist in named)


def table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(
        prog="datasheet_tables.py",
        description="Print the datasheet's tables in reStructuredText from the folder of a full run "
                    "(signoff run signoff/vitsa.toml), for doc/datasheet_tables.rst.")
    parser.add_argument("folder", nargs="?", default="build/signoff/vitsa",
                        help="run folder (default build/signoff/vitsa)")
    folder = Path(parser.parse_args(argv[1:]).folder)
    try:
        values, netlists = read_values(folder)
        for bench, log in (("model", "command.log"), ("channel", "post.log"), ("noise", "run.log"),
                           ("ripple", "run.log")):
            values.update(read_printed(folder, bench, log))

        rows = []
        for parameter, conditions, unit, digits, *sources in CHARACTERISTICS:
            cells, found = [], []
            for name, source in zip(RANGES, sources):
                text, netlist = range_cells(values, netlists, source, name, digits)
                cells += text
                found.append(netlist)
            rows.append([parameter, conditions, *cells, unit, netlist_text(found)])

        switch = []
        for parameter, conditions, unit, digits, row in SWITCH:
            if row not in values:
                raise TableError(f"no figure {row}")
            ranges = [name for name in RANGES if in_range(values[row], name)]
            for name in ranges:
                label = f"{parameter}, range {name}" if len(ranges) > 1 else parameter
                switch.append([label, conditions, *span(in_range(values[row], name), digits), unit,
                               netlist_of(netlists, row)])

        parameters = []
        for key, name, unit, digits in PARAMETERS:
            if key not in values:
                raise TableError(f"no model figure {key}")
            for range_name in RANGES:
                parameters.append([f"{name}, range {range_name}",
                                   *span(in_range(values[key], range_name), digits), unit])
    except TableError as error:
        print(f"datasheet_tables: error: {error}", file=sys.stderr)
        return 1

    print(".. Generated by doc/datasheet_tables.py from the folder of a full run")
    print("   (signoff run signoff/vitsa.toml). Edits are lost when it is run again.\n")
    print(table("Electrical characteristics",
                ["Parameter", "Conditions", "A min", "A typ", "A max", "B min", "B typ", "B max", "Unit",
                 "Netlist"], rows, "18 24 7 7 7 7 7 7 7 8"))
    print(table("Range switch",
                ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Netlist"], switch,
                "26 30 8 8 8 8 12"))
    print(table("Fitted model parameters",
                ["Parameter", "Min", "Typ", "Max", "Unit"], parameters, "46 12 12 12 18"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
