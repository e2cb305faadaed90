import argparse
import os
import sys
from pathlib import Path

from measure import MeasureError, cli, modelbench
from measure.records_calibration import analyse_calibration
from measure.records_collect import COMMANDS, CONFIG, FAILURES, PLACE, collect, read_commands
from measure.records_noise import analyse_spectrum
from measure.records_page import report
from measure.records_ranges import GAINS, check_run_range
from measure.records_staircase import analyse_staircase
from measure.records_switch import analyse_switch, switch_settings

ROOT = Path(__file__).resolve().parent.parent


# RECORDS UNDER SIGNOFF

def fit_and_run(deck, run=None):
    """Fit the model in the signoff run folder, then run a record deck there."""
    folder, header, netlist = run or modelbench.signoff_run()
    fitted, _ = modelbench.fit_model(folder, header, netlist)
    modelbench.run_deck(deck, folder, header, netlist)
    return folder, fitted


def run_staircase(args):
    check_run_range(args.range)
    folder, _ = fit_and_run("records_staircase")
    return analyse_staircase(folder, args.range)


def run_spectrum(args):
    check_run_range(args.range)
    folder, _ = fit_and_run("records_spectrum")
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
    _, fitted = fit_and_run("records_staircase", (folder, header, netlist))
    return analyse_calibration(folder, int(place.group("sample")), int(seed), fitted["vos"])


def run_switch(args):
    # The deck drives gsel itself and starts in range A, where the model is fitted.
    check_run_range("A")
    settings = switch_settings()
    folder, _ = fit_and_run("records_switch")
    return analyse_switch(folder, settings)


def run_report(args):
    commands = read_commands(args.copies)
    if not args.from_copies:
        collect(args.runs, args.copies, commands)
    text = report(args.copies, commands)
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    return []


# COMMAND LINE

def add_records(commands):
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


def add_report(commands):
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


def parser():
    result = argparse.ArgumentParser(
        prog="measure.records",
        description="Records of the fitted OTA model in the channel, run as signoff command benches "
                    f"of {CONFIG}, and the report that gathers them.")
    commands = result.add_subparsers(dest="record", required=True)
    add_records(commands)
    add_report(commands)
    return result


def main(argv=None):
    return cli.run(parser(), lambda args: args.run(args), argv, logs=False)


if __name__ == "__main__":
    sys.exit(main())
