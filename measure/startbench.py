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
PLACES = ("{reference}", "{start}", "{probes}")  # filled in the run's copy of the deck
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
    ends: tuple  # the first end is the drain of a piece in its forward orientation
    models: tuple


REFERENCE = Rule("reference branch", "ngate", ("ngate", "vss"), (NMOS,))
START = Rule("start-up device", "sense", ("pgate", "vss"), (NMOS, PMOS))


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
    """The pieces that a rule selects, each with +1 where its drain is the rule's first end and -1 where swapped."""
    found = []
    first, second = rule.ends
    for piece in pieces:
        if piece.model not in rule.models or piece.gate != rule.gate:
            continue
        if (piece.drain, piece.source) == (first, second):
            found.append((piece, 1))
        elif (piece.drain, piece.source) == (second, first):
            found.append((piece, -1))
    if not found:
        raise MeasureError(f"no {rule.what} in {BIAS}: no {'/'.join(rule.models)} with its gate on "
                           f"{rule.gate} between {first} and {second}")
    return found


# DECK
def probe(path, piece):
    return f"@n.{path}.{piece.name}.n{piece.model}[ids]"


def current(path, found):
    """An ngspice expression for the summed drain current of the pieces found, in their forward direction."""
    terms = "".join(f" {'+' if sign > 0 else '-'} {probe(path, piece)}" for piece, sign in found)
    return f"(0{terms})"


def fill(lines, path, reference, start):
    """The deck's lines with the probes of both devices under the instance path of the reference."""
    text = "\n".join(lines)
    missing = [place for place in PLACES if place not in text]
    if missing:
        raise MeasureError(f"the deck has no {', '.join(missing)}")
    probes = " ".join(probe(path, piece) for piece, _ in reference + start)
    for place, value in zip(PLACES, (current(path, reference), current(path, start), probes)):
        text = text.replace(place, value)
    return text.splitlines()


def figures(log):
    text = Path(log).read_text(errors="replace")
    values = dict(FIGURE_LINE.findall(text))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise MeasureError(f"{log}: no {', '.join(missing)} printed")
    try:
        return [(name, float(values[name]), ".6g") for name in FIGURES]
    except ValueError:
        raise MeasureError(f"{log}: a figure is not a number") from None


def measure(args):
    folder, header, netlist = signoff_run()
    try:
        text = netlist.read_text()
        lines = Path(args.deck).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{error.filename}: {error.strerror}") from None

    pieces = mos_pieces(subcircuit(text)[1])
    reference, start = find(pieces, REFERENCE), find(pieces, START)
    for rule, found in ((REFERENCE, reference), (START, start)):
        names = ", ".join(f"{piece.name}{'' if sign > 0 else ' (swapped)'}" for piece, sign in found)
        print(f"{rule.what}: {names}", file=sys.stderr)

    deck = fill(lines, args.bias.lower(), reference, start)
    return figures(spicerun.run(deck, Path(args.deck).stem, folder, header, netlist))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.startbench",
        description="Run a start-up deck with the reference branch and the start-up device of vitsa_bias "
                    "found in the run's netlist by their terminal nets, and print ready_us and injection_pct.")
    parser.add_argument("deck", help="start-up deck, with {reference}, {start} and {probes} where the probes go")
    parser.add_argument("--bias", required=True, help="instance path of vitsa_bias in the deck, such as xdut.xbias")
    return cli.run(parser, measure, argv, logs=False)


if __name__ == "__main__":
    sys.exit(main())
