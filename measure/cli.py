import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, runlog


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else None


def data_path(name):
    """A file named relative to the run folder under signoff, else to the working folder."""
    folder = run_folder()
    return folder / name if folder else Path(name)


def add_log_option(parser):
    parser.add_argument("--log", help="ngspice log to check when SIGNOFF_DIR is not set "
                                      "(under signoff, SIGNOFF_DIR/run.log is always checked)")


def check_logs(args):
    folder = run_folder()
    if folder:
        runlog.check(folder / "run.log")
    if args.log:
        runlog.check(data_path(args.log))


def run(parser, measure, argv=None, logs=True):
    """Parse, check the log, measure, and print figures only when every check passed.

    measure returns (name, value, digits) with digits a count of decimals or a format spec.
    A command bench has no deck of its own, so it passes logs=False and checks its own runs.
    """
    args = parser.parse_args(argv)
    try:
        if logs:
            check_logs(args)
        figures = measure(args)
        for name, value, _ in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1

    for name, value, digits in figures:
        text = f"{value:.{digits}f}" if isinstance(digits, int) else f"{value:{digits}}"
        print(f"{name} = {text}")
    return 0


def number_list(text):
    """A comma-separated list of numbers, for argparse."""
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma list of numbers: {text!r}") from None
