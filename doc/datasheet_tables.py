import argparse
import csv
import re
import sys
from pathlib import Path

TYPICAL = ("tt vrail=0.9", "tt")  # the rail at 0.9 V, or a row with no rail
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# ELECTRICAL CHARACTERISTICS
# row or model figure, parameter, conditions, unit, digits, the row whose netlist the figure stands on
CHARACTERISTICS = [
    ("gain", "Closed-loop gain", "0 to 50 mV of shunt voltage", "V/V", 4, "gain"),
    ("gain_mismatch", "Closed-loop gain, mismatch", "50 samples at tt", "V/V", 4, "gain_mismatch"),
    ("offset", "Input offset, 3 sigma", "50 samples at tt, before calibration", "mV", 2, "offset"),
    ("bw_transistor_mhz", "Closed-loop -3 dB bandwidth", "2 pF on each output", "MHz", 2, "model_bandwidth"),
    ("noise_density", "Input noise density", "at 1 MHz", "nV/rtHz", 2, "noise_density"),
    ("noise_total", "Input noise", "1 kHz to 2 MHz", "uVrms", 2, "noise_total"),
    ("loop_pm", "Differential loop phase margin", "", "deg", 1, "loop_pm"),
    ("cm_pm", "Common-mode loop phase margin", "", "deg", 1, "cm_pm"),
    ("settling", "Settling time", "200 mV output step to 0.5 %", "ns", 0, "settling"),
    ("linearity_pct", "Linearity", "staircase -50 to 500 A, six steps, % of 500 mV", "%", 4, "function"),
    ("function", "Output error", "staircase -50 to 500 A with ripple, % of 500 mV", "%", 3, "function"),
    ("common_mode_mismatch", "Output common-mode error", "50 samples at tt, 0 and 500 A", "mV", 2,
     "common_mode_mismatch"),
    ("psrr_stretch", "Differential PSRR", "at 100 kHz, 30 samples at tt", "dB", 1, "psrr_stretch"),
    ("idd_ma", "Supply current", "five locked corners, limit 1.1 mA at tt", "mA", 3, "function"),
    ("startup", "Start-up time", "after a 10 us supply ramp", "us", 2, "startup"),
    ("startup_off", "Start-up device current", "% of the reference branch", "%", 4, "startup_off"),
    ("model_bandwidth", "Model bandwidth error", "model against transistors", "%", 2, "model_bandwidth"),
]
MODEL_ROWS = ("model_bandwidth",)  # the model against the transistors of the netlist named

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


def read_printed(folder, bench, log_name):
    """{figure: [(where, value)]} from what a bench printed in each of its run folders."""
    # These tables are range A's, so the runs with gsel high are left out.
    runs = sorted(log for log in (folder / "spec" / bench).glob(f"*/{log_name}") if "_gsel_1" not in log.parent.name)
    if not runs:
        raise TableError(f"{folder}/spec/{bench}: no {log_name}")
    figures = {}
    for log in runs:
        where = log.parent.name.replace("_gsel_0", "").replace("_vrail_", " vrail=")
        found = [FIGURE.match(line.strip()) for line in log.read_text().splitlines()]
        found = [match for match in found if match]
        if not found:
            raise TableError(f"{log}: no figure printed")
        for match in found:
            figures.setdefault(match.group(1), []).append((where, float(match.group(2))))
    return figures


def span(entries, digits):
    """Least, typical and greatest value as text, the typical one at tt with the rail at 0.9 V."""
    values = [value for _, value in entries]
    typical = [value for where, value in entries if where in TYPICAL]
    text = [f"{min(values):.{digits}f}", f"{typical[0]:.{digits}f}" if typical else "",
            f"{max(values):.{digits}f}"]
    return text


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
        values.update(read_printed(folder, "model", "command.log"))
        values.update(read_printed(folder, "channel", "post.log"))
        rows = []
        for key, parameter, conditions, unit, digits, source in CHARACTERISTICS:
            if key not in values:
                raise TableError(f"{folder}: no figure {key}")
            least, typical, greatest = span(values[key], digits)
            netlist = netlist_of(netlists, source)
            if key in MODEL_ROWS:
                netlist = f"model against {netlist}"
            rows.append([parameter, conditions, least, typical, greatest, unit, netlist])
        parameters = []
        for key, name, unit, digits in PARAMETERS:
            if key not in values:
                raise TableError(f"{folder}: no model figure {key}")
            parameters.append([name, *span(values[key], digits), unit])
    except TableError as error:
        print(f"datasheet_tables: error: {error}", file=sys.stderr)
        return 1

    print(".. Generated by doc/datasheet_tables.py from the folder of a full run")
    print("   (signoff run signoff/vitsa.toml). Edits are lost when it is run again.\n")
    print(table("Electrical characteristics",
                ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Netlist"], rows,
                "24 30 8 8 8 9 13"))
    print(table("Fitted model parameters",
                ["Parameter", "Min", "Typ", "Max", "Unit"], parameters, "46 12 12 12 18"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
