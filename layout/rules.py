import math
import os
import sys
from typing import NamedTuple

import klayout.db as db

# LAYERS (GDS layer, datatype), as the kit's layers_def.drc reads them
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# LIMITS of sg13g2_tech_default.json
TIE_REACH = 20.0  # LU.b, um


class WideRule(NamedTuple):
    name: str
    metal: str
    layer: tuple
    width: float  # the wide line is wider than this
    run: float  # over a parallel run above this
    space: float  # least space beside it


WIDE_RULES = [
    WideRule("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    WideRule("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    WideRule("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    WideRule("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    WideRule("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    WideRule("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    WideRule("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    WideRule("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    WideRule("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    WideRule("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# MEASUREMENT
WINDOW = 3  # neighbours of a wide line are searched up to this many times its limit
CIRCLE_POINTS = 256  # the inscribed polygon reads at most 0.008 % long
RESOLUTION = 0.005  # um, end of the bisection on the tie distance


class RuleError(Exception):
    pass


class Figure(NamedTuple):
    rule: str
    subject: str
    value: float  # um, None when there is nothing to measure
    limit: str
    met: bool
    note: str


# READING THE GDS

def load(path):
    if not os.path.isfile(path):
        raise RuleError("no such file")
    if os.path.getsize(path) == 0:
        raise RuleError("empty file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"not a readable layout ({error})") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"expected one top cell, found {len(tops)} ({names})")
    if tops[0].bbox().empty():
        raise RuleError(f"top cell {tops[0].name} holds no shapes")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# LU.b

def latchup_regions(layout, cell):
    """N+ Activ and the substrate ties, both in the PWell, derived as in the kit's deck."""
    def get(layer):
        return shapes(layout, cell, layer)

    # The 1 dbu rim of DigiSub is cut out of the PWell, as the deck cuts a 1 nm rim.
    digisub = get(DIGISUB)
    pwell = db.Region(cell.bbox()) - get(PWELL_BLOCK) - get(NWELL) - (digisub - digisub.sized(-1))

    activ = get(ACTIV)
    nplus = (activ - (get(PSD) + get(NSD_BLOCK))) & pwell
    ties = activ & get(PSD) & pwell
    return nplus, ties


def disk(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(radius * math.cos(i * step)), round(radius * math.sin(i * step)))
              for i in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def farthest_from_ties(nplus, ties, dbu):
    """Farthest distance in um of any N+ point from its nearest tie, and where it lies."""
    if ties.is_empty():
        raise RuleError("N+ Activ in the PWell but no substrate tie in the whole cell")

    def uncovered(radius):
        return nplus - ties.minkowski_sum(disk(radius))

    # Bisect on the reach of the ties. The bound starts at twice the diagonal, so it
    # covers every point even with the inscribed disk.
    span = (nplus + ties).bbox()
    low, high = 0, 2 * math.ceil(math.hypot(span.width(), span.height()))
    step = max(1, round(RESOLUTION / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    worst = uncovered(low) if low else nplus
    place = next(iter(worst.each())).bbox().center()
    return high * dbu, place.to_dtype(dbu)


def latchup_figure(layout, cell):
    nplus, ties = latchup_regions(layout, cell)
    subject = "N+ Activ in the PWell, farthest from a ptap"
    limit = f"at most {TIE_REACH:g} um"
    if nplus.is_empty():
        return Figure("LU.b", subject, None, limit, True, "no N+ Activ in the PWell")

    distance, place = farthest_from_ties(nplus, ties, layout.dbu)
    return Figure("LU.b", subject, distance, limit, distance <= TIE_REACH,
                  f"at ({place.x:.2f}, {place.y:.2f})")


# WIDE-LINE SPACING

def least_wide_space(metal, wide_source, rule, dbu):
    """The closest edge pair between the metal and its wide parts, or None; False when nothing is wide."""
    half = round(rule.width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return False

    # The deck adds 1 nm to the run, so that a run of exactly the limit passes.
    # Shielding is off because every wide part lies on its own metal, whose edges
    # would shield the space between two wide lines.
    window = round(WINDOW * rule.space / dbu)
    run = round((rule.run + 0.001) / dbu)
    pairs = metal.separation_check(wide, window, False, db.Metrics.Projection, None, run, None, False)
    return min(pairs.each(), key=lambda pair: pair.distance(), default=None)


def wide_figures(layout, cell):
    figures = []
    for rule in WIDE_RULES:
        metal = shapes(layout, cell, rule.layer)
        wide_source = metal - shapes(layout, cell, IND) if rule.name == "TM2.bR" else metal
        subject = f"{rule.metal} beside lines wider than {rule.width:g} um, run above {rule.run:g} um"
        limit = f"at least {rule.space:g} um"

        pair = least_wide_space(metal, wide_source, rule, layout.dbu)
        if pair is False:
            figures.append(Figure(rule.name, subject, None, limit, True, "no such wide line"))
        elif pair is None:
            note = f"no neighbour within {WINDOW * rule.space:g} um"
            figures.append(Figure(rule.name, subject, None, limit, True, note))
        else:
            space = pair.distance() * layout.dbu
            place = pair.bbox().center().to_dtype(layout.dbu)
            figures.append(Figure(rule.name, subject, space, limit, space >= rule.space,
                                  f"at ({place.x:.2f}, {place.y:.2f})"))
    return figures


def measure(path):
    layout, cell = load(path)
    return cell.name, [latchup_figure(layout, cell)] + wide_figures(layout, cell)


# REPORT

def show(figure):
    value = "" if figure.value is None else f"{figure.value:.3f} um"
    verdict = "met" if figure.met else "MISSED"
    return f"  {figure.rule:7} {figure.subject:62} {value:>10}  {figure.limit:16} {verdict:7} {figure.note}"


def main(paths):
    if not paths:
        print("usage: rules.py LAYOUT.gds ...", file=sys.stderr)
        return 2

    failed = 0
    for path in paths:
        try:
            name, figures = measure(path)
        except RuleError as error:
            print(f"{path}: FAILED, {error}")
            failed += 1
            continue

        print(f"{path}, top cell {name}")
        for figure in figures:
            print(show(figure))
        failed += sum(not figure.met for figure in figures)

    print(f"rules: {len(paths)} files checked, {failed} failures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
