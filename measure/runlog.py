import argparse
import os
import re
import sys
from pathlib import Path

from measure import MeasureError

# Texts of ngspice-45, matched without regard to case. A failed .op is followed by gmin and
# source stepping and then a silent transient operating point ("Note: Transient op started",
# "Note: Transient op finished successfully"), after which the run exits with status 0.
# A failed gmin stepping alone is not listed: source stepping follows, and where that fails
# too the log says so and the transient operating point is taken, both of which are listed.
MARKERS = (
    "transient op",
    "source stepping failed",
    "solution failed -",
    "operating point failed",
    "could not be simulated successfully",
    "timestep too small",
    "doanalyses:",
    "simulation(s) aborted",
)
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b")  # case kept, so a figure such as error_pct passes


def problems(text):
    """Lines of an ngspice log that show a failed operating point or an aborted run."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        lowered = line.lower()
        if ERROR_LINE.match(line) or any(marker in lowered for marker in MARKERS):
            found.append((number, line.strip()))
    return found


def check(path):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the run log ({error.strerror})") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty run log")

    found = problems(text)
    if found:
        number, line = found[0]
        more = f" (and {len(found) - 1} more)" if len(found) > 1 else ""
        raise MeasureError(f"{path}:{number}: simulation not trusted: {line!r}{more}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.runlog",
        description="Fail when an ngspice log shows a failed operating point or an aborted run.")
    parser.add_argument("log", help="run log, relative to SIGNOFF_DIR if set")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        check(Path(folder) / args.log if folder else Path(args.log))
    except MeasureError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
