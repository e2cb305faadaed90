import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError, runlog

NGSPICE_MINUTES = 20
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def signoff_run():
    """Run folder, header and netlist that signoff hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run under signoff")
    return tuple(Path(os.environ[name]) for name in names)


def header_parameters(header):
    """Names that the header's .param lines set."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise MeasureError(f"{header}: cannot read ({error.strerror})") from None
    names = set()
    for line in text.splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".param":
            names.update(name.lower() for name, _ in ASSIGNMENT.findall(words[1]))
    return names


def yield_defaults(lines, names):
    """The deck's lines with its own .param defaults of NAMES taken out, so the header's values hold.

    ngspice keeps the last value given to a parameter, and the deck comes after the header.
    """
    kept = []
    for line in lines:
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".param":
            assignments = [(name, value) for name, value in ASSIGNMENT.findall(words[1])
                           if name.lower() not in names]
            if not assignments:
                continue
            line = ".param " + " ".join(f"{name}={value}" for name, value in assignments)
        kept.append(line)
    return kept


def run(lines, name, folder, header, netlist):
    """Run a deck given as lines in FOLDER behind the corner's header and netlist, and check its log.

    The deck is written as FOLDER/NAME.sp with both included after its title line, and a parameter
    that the header sets keeps the header's value. Returns the log's path.
    """
    if not lines:
        raise MeasureError(f"{name}: empty deck")
    body = yield_defaults(lines[1:], header_parameters(header))
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n")
    log = Path(folder) / f"{name}.log"
    with log.open("w") as output:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=60 * NGSPICE_MINUTES)
        except FileNotFoundError:
            raise MeasureError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name} ran past {NGSPICE_MINUTES} minutes") from None
    if done.returncode:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    runlog.check(log)
    return log
