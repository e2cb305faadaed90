import os
import subprocess
from pathlib import Path

from measure import MeasureError, runlog

NGSPICE_MINUTES = 20


def signoff_run():
    """Run folder, header and netlist that signoff hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run under signoff")
    return tuple(Path(os.environ[name]) for name in names)


def run(lines, name, folder, header, netlist):
    """Run a deck given as lines in FOLDER behind the corner's header and netlist, and check its log.

    The deck is written as FOLDER/NAME.sp with both included after its title line; returns the log's path.
    """
    if not lines:
        raise MeasureError(f"{name}: empty deck")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]) + "\n")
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
