import sys

from drawing import (COLUMN_OFFSET, EXTBLOCK, GATE_SPACE, METAL, NWELL, PSD, SALBLOCK, Side, Transistor, build,
                     bus, snap, tie, wire)

# DEVICES (um), as in circuits/vitsa_bias.sp
NMOS_UNIT = (4, 8)  # xm1, xm6, xm12 and each of the eight units of xm2
MIRROR_FINGER = (12, 2)  # xm3, xm4, xm5, four fingers each
PBIAS_DIODE = (16, 1, 4)  # xm8
OBIAS_DIODE = (32, 0.5, 8)  # xm13
NBIAS_DIODE = (4, 1, 1)  # xm7
SENSE = (2, 8, 1)  # xm9
PULL_UP = (0.3, 20, 1)  # xm10
START = (0.5, 2, 1)  # xm11
RESISTOR = dict(w="1u", l="42.2u", b="1")  # xr1, bent once, both heads at one end

# ROWS, xm1 at the centre of the NMOS row and each mirror pattern symmetric about it
NMOS_PATTERN = ["dummy", "xm2", "xm2", "xm2", "xm2", "xm6", "xm1", "xm12", "xm2", "xm2", "xm2", "xm2", "dummy"]
PMOS_PATTERN = ["dummy"] + ["xm3", "xm4", "xm5", "xm5", "xm4", "xm3"] * 2 + ["dummy"]


def active_width(length, fingers=1):
    return 0.68 + fingers * length + (fingers - 1) * 0.38


# FLOORPLAN (um, centre line at x = 0, rows from the bottom)
UNIT_GAP = 0.7  # between the units of a matched row, for the pSD spacing of the PMOS units
BIAS_GAP = 1.0  # from a row's dummy to the device beside it
EDGE = 66.0
STRAP = EDGE - 0.6  # supply straps on Metal3
TIE_BOTTOM, TIE_TOP = 0.03, 0.97  # Metal1 edges of a tie strip above its origin

RAIL_T0 = 0.0  # NMOS row sources and dummies
ROW_N = 2.0
GATE_LINE_N = ROW_N + NMOS_UNIT[0] + 0.52  # ngate, on the NMOS row's gate bars
ROW_S = GATE_LINE_N + 0.52  # xm9 shares the gate bar of xm1 from above
MIDDLE_TOP = ROW_S + SENSE[0]
RAIL_T1 = MIDDLE_TOP + 1.0  # start-up sources
RAIL_N0 = RAIL_T1 + 2.3  # across the well edge
ROW_U = RAIL_N0 + 2.0  # xm10
ROW_P = ROW_U + PULL_UP[0] + 2.36  # clear of the pull-up's gate bar
GATE_LINE_P = ROW_P - 0.52
RAIL_N1 = ROW_P + MIRROR_FINGER[0] + 1.0
WELL = (-33.0, RAIL_N0 - 0.5, 34.5, RAIL_N1 + 1.5)
TOP = WELL[3] + 1.0  # the bias ports leave at the top edge
RESISTOR_Y = RAIL_T0 - 3.6  # lower leg, so that the cover stays 1.2 um clear of the tie strip

# Vertical trunks on Metal3
NGATE = -1.5
PGATE = 1.5
RSRC = 21.2
PBIAS = -27.2
OBIAS = 28.0


def bands(y, height, count):
    """The heights of count buses over a finger of the given height."""
    size = (height - 0.6 - 0.4 * (count - 1)) / count
    return [(snap(y + 0.3 + k * (size + 0.4)), snap(y + 0.3 + k * (size + 0.4) + size)) for k in range(count)]


def gate_line(side, devices, y):
    """Metal2 along gate bars at height y, with a via down to the middle gate of each device."""
    ends = []
    for device in devices:
        gate = device.gates[len(device.gates) // 2]
        side.via(gate, y, 1, 2)
        ends += [device.gates[0], device.gates[-1]]
    side.rect(METAL[2], min(ends) - 0.15, y - 0.15, max(ends) + 0.15, y + 0.15)


def row(side, kind, pattern, y, width, length, bar, rail):
    """One-finger units side by side about x = 0; returns the units by name, dummies shorted to the rail."""
    pitch = active_width(length) + UNIT_GAP
    first = -(len(pattern) * pitch - UNIT_GAP) / 2
    units = {}
    for k, name in enumerate(pattern):
        unit = Transistor(side, kind, first + k * pitch, y, width, length, 1, bar=bar)
        if name == "dummy":
            unit.short()
            unit.strap(unit.columns, rail)
        else:
            unit.bar_metal(unit.gates[0] - 0.8, unit.gates[0] + 0.8)  # one contact alone is under the least Metal1 area
            units.setdefault(name, []).append(unit)
    return units, first, first + len(pattern) * pitch - UNIT_GAP


def columns(units, which):
    return [column for unit in units for column in getattr(unit, which)]


def centre(band):
    return snap(sum(band) / 2)


NMOS_BANDS = bands(ROW_N, NMOS_UNIT[0], 3)  # rsrc, pgate, and the drains of xm6 and xm12
PMOS_BANDS = bands(ROW_P, MIRROR_FINGER[0], 3)  # ngate, pgate, nbias


# NMOS ROW
def draw_nmos(side):
    units, left, right = row(side, "nmos", NMOS_PATTERN, ROW_N, *NMOS_UNIT, "top", RAIL_T0 + TIE_TOP)
    sources, drains, local = NMOS_BANDS
    for name in ("xm1", "xm6", "xm12"):
        units[name][0].strap(units[name][0].sources, RAIL_T0 + TIE_TOP)
    units["xm1"][0].diode()

    side.via(RSRC, bus(side, columns(units["xm2"], "sources"), *sources, reach=[RSRC]), 2, 3)
    side.via(PGATE, bus(side, columns(units["xm2"], "drains"), *drains, reach=[PGATE]), 2, 3)
    side.via(PBIAS, bus(side, units["xm6"][0].drains, *local, reach=[PBIAS]), 2, 3)
    side.via(OBIAS, bus(side, units["xm12"][0].drains, *local, reach=[OBIAS]), 2, 3)

    gate_line(side, [unit for name in ("xm1", "xm2", "xm6", "xm12") for unit in units[name]], GATE_LINE_N)
    side.via(NGATE, GATE_LINE_N, 2, 3)

    # nbias diode beyond the right-hand dummy
    diode = Transistor(side, "nmos", right + BIAS_GAP, ROW_N + NMOS_UNIT[0] - NBIAS_DIODE[0], *NBIAS_DIODE)
    diode.diode()
    diode.strap(diode.sources, RAIL_T0 + TIE_TOP)
    nbias = diode.gates[0]
    side.via(nbias, diode.bar, 1, 3)
    return units["xm1"][0], left, nbias


# START-UP, between xm1 and the PMOS row
def draw_startup(side, reference):
    # xm9 stands on xm1, and its gate bar joins the bar of xm1
    sense = Transistor(side, "nmos", reference.columns[0] - 0.15, ROW_S, *SENSE, bar="bottom")
    sense.strap(sense.sources, RAIL_T1 + TIE_BOTTOM)
    node = sense.drains[0]

    # xm11, its gate bar run back to the drain of xm9
    x = sense.columns[-1] + 0.15 + BIAS_GAP
    start = Transistor(side, "nmos", x, MIDDLE_TOP - START[0], *START, bar="bottom")
    start.strap(start.sources, RAIL_T1 + TIE_BOTTOM)
    start.bar_metal(node, start.gates[0])
    drain = start.drains[0]
    stub = MIDDLE_TOP + 0.46
    start.strap([drain], stub + 0.15)
    side.via(drain, stub, 1, 2)
    side.rect(METAL[2], PGATE - 0.15, stub - 0.15, drain + 0.15, stub + 0.15)
    side.via(PGATE, stub, 2, 3)

    # xm10 in the well, its drain column over the drain of xm9
    length = PULL_UP[1]
    pull_up = Transistor(side, "pmos", node - COLUMN_OFFSET - length - GATE_SPACE, ROW_U, *PULL_UP)
    pull_up.strap(pull_up.sources, RAIL_N0 + TIE_TOP)
    below = ROW_U - 0.5
    pull_up.strap(pull_up.drains, below - 0.15)
    side.via(pull_up.drains[0], below, 1, 3)
    side.via(node, ROW_S + 0.35, 1, 3)
    wire(side, node, ROW_S + 0.35, below)

    # The pull-up's gate is on vss, reached on Metal2 across the vdd strip
    gate = pull_up.gates[0]
    pull_up.bar_metal(gate - 0.3, gate + 0.3)
    side.via(gate, pull_up.bar, 1, 2)
    side.rect(METAL[2], gate - 0.15, RAIL_T1 + 0.5, gate + 0.15, pull_up.bar)
    side.via(gate, RAIL_T1 + 0.5, 1, 2)


# PMOS ROW AND ITS DIODES
def draw_pmos(side, nbias):
    units, left, right = row(side, "pmos", PMOS_PATTERN, ROW_P, *MIRROR_FINGER, "bottom", RAIL_N1 + TIE_BOTTOM)
    ngate, pgate, out = PMOS_BANDS
    for name in ("xm3", "xm4", "xm5"):
        for unit in units[name]:
            unit.strap(unit.sources, RAIL_N1 + TIE_BOTTOM)

    side.via(NGATE, bus(side, columns(units["xm3"], "drains"), *ngate, reach=[NGATE]), 2, 3)
    side.via(PGATE, bus(side, columns(units["xm4"], "drains"), *pgate, reach=[PGATE]), 2, 3)
    side.via(nbias, bus(side, columns(units["xm5"], "drains"), *out, reach=[nbias]), 2, 3)

    gate_line(side, [unit for name in ("xm3", "xm4", "xm5") for unit in units[name]], GATE_LINE_P)
    side.via(PGATE, GATE_LINE_P, 2, 3)

    # pbias diode at the left end, obias diode at the right
    _, length, fingers = PBIAS_DIODE
    diodes = [(Transistor(side, "pmos", left - BIAS_GAP - active_width(length, fingers), ROW_P, *PBIAS_DIODE,
                          bar="bottom"), PBIAS),
              (Transistor(side, "pmos", right + BIAS_GAP, ROW_P, *OBIAS_DIODE, bar="bottom"), OBIAS)]
    for diode, trunk in diodes:
        diode.diode()
        diode.strap(diode.sources, RAIL_N1 + TIE_BOTTOM)
        side.via(trunk, diode.bar, 1, 3)


# RESISTOR
def draw_resistor(side):
    """xr1 along x below the tie strip, both heads at its right end, rsrc on the lower leg."""
    x = RSRC - 0.7
    side.drawing.place("rppd", x, RESISTOR_Y, rotation=1, **RESISTOR)
    length = 43.4  # both legs and the bend
    side.rect(PSD, x - length - 0.02, RESISTOR_Y - 0.2, x + 0.63, RESISTOR_Y + 2.38)
    side.rect(EXTBLOCK, x - length - 0.02, RESISTOR_Y - 0.2, x + 0.63, RESISTOR_Y + 2.38)
    side.rect(SALBLOCK, x - length, RESISTOR_Y - 0.2, x, RESISTOR_Y + 2.38)

    lower = RESISTOR_Y + 0.5
    side.rect(METAL[1], x + 0.13, RESISTOR_Y + 0.02, RSRC + 0.3, RESISTOR_Y + 0.98)
    side.via(RSRC, lower, 1, 3)
    wire(side, RSRC, lower, centre(NMOS_BANDS[0]))
    side.rect(METAL[1], x + 0.13, RESISTOR_Y + 1.2, x + 0.43, RAIL_T0 + 0.5)


# TIES, SUPPLIES AND PORTS
def draw_supplies(side, nbias):
    drawing = side.drawing
    for y in (RAIL_T0, RAIL_T1):
        tie(drawing, "ptap1", -EDGE, EDGE, y)
    for y in (RAIL_N0, RAIL_N1):
        tie(drawing, "ntap1", WELL[0] + 0.5, WELL[2] - 0.5, y)
        side.rect(METAL[1], -EDGE + 0.16, y + TIE_BOTTOM, EDGE - 0.16, y + TIE_TOP)
    side.rect(NWELL, *WELL)

    for sign in (-1, 1):
        strap = Side(drawing, sign)
        for net, rails in (("vss", (RAIL_T0, RAIL_T1)), ("vdd", (RAIL_N0, RAIL_N1))):
            wire(strap, STRAP, rails[0], rails[-1] + 1.0, width=1.0)
            for y in rails:
                strap.via(STRAP, y + 0.5, 1, 3, columns=2, rows=2)
            strap.pin(net, 3, STRAP - 0.5, rails[0] + 1.5, STRAP + 0.5, rails[-1] - 0.5)

    local = centre(NMOS_BANDS[2])
    for name, x, bottom in (("pbias", PBIAS, local), ("obias", OBIAS, local), ("nbias", nbias, GATE_LINE_N)):
        wire(side, x, bottom, TOP)
        side.pin(name, 3, x - 0.2, TOP - 1.0, x + 0.2, TOP)


def draw_bias(drawing):
    side = Side(drawing, 1)
    reference, _, nbias = draw_nmos(side)
    draw_startup(side, reference)
    draw_pmos(side, nbias)
    wire(side, NGATE, GATE_LINE_N, centre(PMOS_BANDS[0]))
    wire(side, PGATE, centre(NMOS_BANDS[1]), centre(PMOS_BANDS[1]))
    draw_resistor(side)
    draw_supplies(side, nbias)


if __name__ == "__main__":
    build("vitsa_bias", draw_bias, sys.argv[1])
