import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

from measure import MeasureError, cli, spicerun
from measure.spicerun import signoff_run

BIAS = "vitsa_bias"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
FIGURES = ("ready_us", "injection_pct")
MEASUREMENT = Path(__file__).resolve().parent.parent / "benches" / "startup_measure.sp"
PLACES = ("{reference}", "{start}", "{probes}")  # filled in the run's copy of the measurement
FIGURE_LINE = re.compile(r"^\s*(\w+) = (\S+)\s*$", re.M)


class Piece(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str


class Rule(NamedTuple):
    what: str
    gate: str
    drain: str  # None for any net but the source's
    source: str
    models: tuple


REFERENCE = Rule("reference branch", "ngate", "ngate", "vss", (NMOS,))
START = Rule("start-up device", "sense", "pgate", "vss", (NMOS, PMOS))


# NETLIST
def logical_lines(text):
    """Lines of a SPICE netlist in lower case, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name=BIAS):
    """Ports and body lines of the one definition of subcircuit NAME."""
    found, body, inside = [], [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if inside:
                raise MeasureError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {name}")
            if len(words) > 1 and words[1] == name:
                inside, body = True, []
                found.append(([word for word in words[2:] if "=" not in word], body))
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if inside:
        raise MeasureError(f"subcircuit {name} has no .ends")
    if len(found) != 1:
        raise MeasureError(f"{len(found)} definitions of subcircuit {name} in the netlist")
    return found[0]


def mos_pieces(body):
    """Every instance of the kit's low-voltage MOS subcircuits in a subcircuit body."""
    pieces = []
    for line in body:
        if not line.startswith("x"):
            continue
        words = [word for word in line.split() if "=" not in word]
        model = words[-1]
        if model not in (NMOS, PMOS):
            continue
        nodes = words[1:-1]
        if len(nodes) != 4:
            raise MeasureError(f"{words[0]}: {model} with {len(nodes)} nodes, not 4")
        pieces.append(Piece(words[0], *nodes, model))
    return pieces


def find(pieces, rule):
    """The pieces that a rule selects, each with +1 in its forward orientation and -1 where drain and source are swapped."""
    def fits(drain, source):
        return source == rule.source and drain != source and rule.drain in (None, drain)

    found = []
    for piece in pieces:
        if piece.model not in rule.models or piece.gate != rule.gate:
            continue
        if fits(piece.drain, piece.source):
            found.append((piece, 1))
        elif fits(piece.source, piece.drain):
            found.append((piece, -1))
    if not found:
        ends = f"{rule.drain} and {rule.source}" if rule.drain else f"{rule.source} and another net"
        raise MeasureError(f"no {rule.what} in {BIAS}: no {'/'.join(rule.models)} with its gate on "
                           f"{rule.gate} between {ends}")
    return found


# DECK
def probe(path, piece, quantity="ids"):
    return f"@n.{path}.{piece.name}.n{piece.model}[{quantity}]"


# PSP reports ids in the direction that the device conducts, whichever terminal is its drain, and
# sdint as -1 where that direction runs from the source terminal to the drain terminal. A piece's
# current from the rule's drain net to its source net is therefore sign * sdint * ids.
def current(path, found):
    """An ngspice expression for the summed current of the pieces found, from the rule's drain net to its source net."""
    terms = "".join(f" {'+' if sign > 0 else '-'} {probe(path, piece)}*{probe(path, piece, 'sdint')}"
                    for piece, sign in found)
    return f"(0{terms})"


def fill(deck, measurement, path, reference, start):
    """The deck's lines with the measurement placed before .end and the probes of both devices written in.

    Without a start-up device its current is written as 0, and the log says so.
    """
    ends = [number for number, line in enumerate(deck) if line.strip().lower() == ".end"]
    if not ends:
        raise MeasureError("the deck has no .end")
    if any(line.strip().lower() == ".control" for line in deck):
        raise MeasureError("the deck has a .control block of its own")
    text = "\n".join(measurement)
    missing = [place for place in PLACES if place not in text]
    if missing:
        raise MeasureError(f"the measurement has no {', '.join(missing)}")
    probes = " ".join(probe(path, piece, quantity) for piece, _ in reference + start for quantity in ("ids", "sdint"))
    for place, value in zip(PLACES, (current(path, reference), current(path, start) if start else "0*time", probes)):
        text = text.replace(place, value)
    lines = text.splitlines()
    if not start:
        lines[1:1] = ['echo "no start-up device in the netlist: its current is written as 0"']
    return deck[:ends[-1]] + lines + deck[ends[-1]:]


def figures(log, names=FIGURES):
    text = Path(log).read_text(errors="replace")
    values = dict(FIGURE_LINE.findall(text))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{log}: no {', '.join(missing)} printed")
    try:
        return [(name, float(values[name]), ".6g") for name in names]
    except ValueError:
        raise MeasureError(f"{log}: a figure is not a number") from None


def measure(args):
    folder, header, netlist = signoff_run()
    try:
        text = netlist.read_text()
        deck = Path(args.deck).read_text().splitlines()
        measurement = MEASUREMENT.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{error.filename}: {error.strerror}") from None

    # The start-up time is measured without a start-up device too, so that a slip in its nets
    # shows as a reference that fails to start. Its own figure is then not printed, so its row fails.
    pieces = mos_pieces(subcircuit(text)[1])
    reference = find(pieces, REFERENCE)
    try:
        start = find(pieces, START)
    except MeasureError as error:
        print(f"{error}; injection_pct is not printed", file=sys.stderr)
        start = []
    for rule, found in ((REFERENCE, reference), (START, start)):
        names = ", ".join(f"{piece.name}{'' if sign > 0 else ' (swapped)'}" for piece, sign in found)
        if found:
            print(f"{rule.what}: {names}", file=sys.stderr)

    lines = fill(deck, measurement, args.bias.lower(), reference, start)
    log = spicerun.run(lines, Path(args.deck).stem, folder, header, netlist)
    return figures(log, FIGURES if start else FIGURES[:1])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.startbench",
        description="Run a start-up deck with the reference branch and the start-up device of vitsa_bias "
                    "found in the run's netlist by their terminal nets, and print ready_us and injection_pct.")
    parser.add_argument("deck", help="start-up deck, which takes the measurement before its .end")
    parser.add_argument("--bias", required=True, help="instance path of vitsa_bias in the deck, such as xdut.xbias")
    return cli.run(parser, measure, argv, logs=False)


if __name__ == "__main__":
    sys.exit(main())
