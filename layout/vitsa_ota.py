import sys
from collections import namedtuple

from drawing import (COLUMN_OFFSET, GATE_OFFSET, GATE_SPACE, METAL, NWELL, Side, Transistor, build, bus, resistor,
                     short_gate, tie, um, wire)

Mos = namedtuple("Mos", "w l fingers")

# DEVICES (um), as in circuits/vitsa_ota.sp
PAIR = Mos(72, 0.4, 16)  # xm1p, xm1n, four units each
TAIL = Mos(120, 1, 30)  # xmtail
FIXED = Mos(224, 1, 32)  # xm3p, xm3n
CONTROLLED = Mos(80, 0.5, 20)  # xm4p, xm4n
LOAD_CASCODE = Mos(192, 0.5, 24)  # xm5p, xm5n
SINK_CASCODE = Mos(128, 2, 16)  # xm9p, xm9n
SINK = Mos(48, 1, 12)  # xm8p, xm8n
SOURCE = Mos(432, 0.5, 54)  # xm6p, xm6n
DRIVER = Mos(9.4, 0.35, 2)  # xm7p, xm7n
PCAS_DIODE = Mos(1.7, 0.5, 1)  # xmcas
PCAS_MIRROR = Mos(4, 1, 1)  # xmcasn
NCAS_MIRROR = Mos(16, 1, 4)  # xmncasp
NCAS_DIODE = Mos(1.5, 0.5, 1)  # xmncas
SINK_MIRROR = Mos(16, 1, 4)  # xmnsinkp
SINK_DIODE = Mos(12, 1, 3)  # xmnsink
NCAS_RESISTOR = (1, 6.5)  # xrncas
NULLING_RESISTOR = (2, 7)  # xrzp, xrzn
MILLER = (39.68, 53.7)  # xccp, xccn
CROSSED = (9.92, 53.7)  # xcxp, xcxn
SWITCH = Mos(16, 0.13, 4)  # xswap, xswbp, xswan, xswbn
INVERTER_PMOS = Mos(2, 0.13, 1)  # xinvap, xinvbp
INVERTER_NMOS = Mos(1, 0.13, 1)  # xinvan, xinvbn


def finger(device):
    return device.w / device.fingers


def active_width(device):
    return 2 * GATE_OFFSET + device.fingers * device.l + (device.fingers - 1) * GATE_SPACE


# FLOORPLAN (um, centre line at x = 0, rows from the bottom)
EDGE = 54.0  # outside the widest row and the capacitors' bottom plates
STRAP = EDGE - 0.6  # supply straps on Metal3
UNIT_GAP = 0.7  # between the units of a matched row, so that their pSD edges keep their space
CENTRE_GAP = 2.0  # room for the bus crossings
CROSS = 0.6  # Metal3 crossing, off the centre line
PAIR_GAP = 0.5
LINES = (1.3, 2.0)  # the pair's gate lines beyond its gate bars, outer unit's first
BIAS_GAP = 1.0  # from a matched row's dummy to a bias device
RESISTOR_GAP = 1.2  # from an active area to an rppd
STRAP_GAP = 2.0  # from a tie strip up to the row whose sources it takes
RAIL_GAP = 1.0  # from a row up to the tie strip that takes its sources
BAR_GAP = 2.0  # from a row to the gate bar side of the next
WELL_GAP = 2.3  # ptap strip to ntap strip across the well edge
TIE_BOTTOM, TIE_TOP = 0.03, 0.97  # Metal1 edges of a tie strip above its origin

RAIL_T0, ROW_A, ROW_B, ROW_C, RAIL_T1 = 0.0, 2.0, 9.6, 16.6, 25.2  # tail and pair
ROW_D = RAIL_T1 + STRAP_GAP  # sinks
ROW_E = ROW_D + finger(SINK) + BAR_GAP  # sink cascodes
RAIL_T2 = ROW_E + finger(SINK_CASCODE) + RAIL_GAP + 0.5  # past the gate line
RAIL_N0 = RAIL_T2 + WELL_GAP
ROW_F = RAIL_N0 + STRAP_GAP  # load cascodes
ROW_G = ROW_F + finger(LOAD_CASCODE) + BAR_GAP  # controlled fold sources
RAIL_N1 = ROW_G + finger(CONTROLLED) + RAIL_GAP
ROW_H = RAIL_N1 + STRAP_GAP  # fixed fold sources
ROW_I = ROW_H + finger(FIXED) + BAR_GAP  # second-stage sources
RAIL_N2 = ROW_I + finger(SOURCE) + RAIL_GAP
RESISTOR_Z = RAIL_N2 + 4.0  # clear of the well
PMOS_ROW = RAIL_N2 + 2.0  # inverters, in a well tongue on the top ntap strip
NMOS_ROW = PMOS_ROW + 3.4  # inverters and compensation switches, the gate bars meet between the rows
RANGEA_LINE, RANGEB_LINE = NMOS_ROW + 5.2, NMOS_ROW + 5.9  # Metal3
RAIL_S = NMOS_ROW + 6.6  # ptap strip over the switches
OTHER_Z, OWN_Z = RAIL_S + 1.8, RAIL_S + 2.6  # Metal4
CAPACITOR = RAIL_S + 4.5
CAPACITOR_X = 1.5  # crossed part, the fixed part outside it
MILLER_X = CAPACITOR_X + CROSSED[0] + 2.0

# Trunks of the right half; the left half mirrors them
INPUT = 1.0  # Metal4, vss shields at 2 * INPUT
FOLD = 9.2
SINK_TRUNK = 12.5
FIRST_STAGE = 17.0
OUTPUT = 21.5  # Metal5, 3 um wide

# Bias legs
SINK_MIRROR_X = 27.0  # xmnsinkp, row F
NCAS_MIRROR_X = 35.0  # xmncasp, row F
PBIAS = 43.5  # row F up to row H
PCAS_MIRROR_X, PCAS, PCAS_DIODE_X = 44.0, 46.0, 48.3  # left half: xmcasn, trunk, xmcas

# Compensation switches and range select, right half; the left half mirrors them
INVERTER = 1.0  # centre line to the inverter's diffusion
GATE_TAP = 0.45
INVERTER_WELL = 3.0
CROSSED_SWITCH, OWN_SWITCH = 3.5, 7.5
CROSSED_PLATE = 6.6  # TopMetal1 down from the crossed part
CROSSING = (0.4, 1.2)  # the Metal4 and Metal5 crossings of the nulling nodes


def columns(units, which):
    return [unit.side.sign * column for unit in units for column in getattr(unit, which)]


def bands(y, height, count):
    """The heights of count buses over a finger of the given height."""
    size = (height - 0.6 - 0.4 * (count - 1)) / count
    return [(y + 0.3 + k * (size + 0.4), y + 0.3 + k * (size + 0.4) + size) for k in range(count)]


def gate_line(drawing, devices, reach=()):
    """Metal2 along gate bars of one height and over every gate, with a via down to each bar."""
    y = devices[0].bar
    ends = list(reach)
    for device in devices:
        device.side.via(device.gates[len(device.gates) // 2], y, 1, 2)
        ends += [device.side.sign * device.gates[0], device.side.sign * device.gates[-1]]
    drawing.rect(METAL[2], min(ends) - 0.15, y - 0.15, max(ends) + 0.15, y + 0.15)
    return y


def port(drawing, name, level, sign, y, height=0.3):
    """A pin at the left (sign -1) or right edge, on a line drawn out to it."""
    Side(drawing, sign).pin(name, level, EDGE - 1.0, y - height / 2, EDGE, y + height / 2)


def across(drawing, x, y, width, length):
    """A straight rppd lying along x, its left head centred at (x, y); returns both heads' x."""
    right = x + length + 0.56
    drawing.place("rppd", right - 0.28, y - width / 2, rotation=1, w=um(width), l=um(length))
    return x, right


# MATCHED ROWS
def row_end(device):
    half = Mos(device.w / 2, device.l, device.fingers // 2)
    return CENTRE_GAP / 2 + 2 * (active_width(half) + UNIT_GAP) + active_width(Mos(finger(device), device.l, 1))


def matched_row(drawing, kind, y, device, outer, rail, bar="top", sources=True):
    """Both devices of a pair in four half units about x = 0 (outer, inner, inner, outer), an end dummy each side.

    The dummies, and the sources unless told otherwise, are strapped to the tie strip at height rail.
    """
    half = Mos(device.w / 2, device.l, device.fingers // 2)
    assert 2 * half.fingers == device.fingers, f"{device} does not split into halves"
    pitch = active_width(half) + UNIT_GAP
    inner = "n" if outer == "p" else "p"
    units = {"p": [], "n": []}
    for sign in (-1, 1):
        side = Side(drawing, sign)
        for k, net in enumerate((inner, outer)):
            unit = Transistor(side, kind, CENTRE_GAP / 2 + k * pitch, y, *half, bar=bar)
            if sources:
                unit.strap(unit.sources, rail)
            units[net].append(unit)
        dummy = Transistor(side, kind, CENTRE_GAP / 2 + 2 * pitch, y, finger(device), device.l, 1, bar=bar)
        dummy.short()
        dummy.strap(dummy.columns, rail)
    return units


def matched_buses(drawing, units, which, levels, trunk, low="p", top=3):
    """A Metal2 bus for each net over each half, with the two heights swapped between the halves.

    The net that runs low on the left crosses the centre line on Metal3, the other on Metal2, and each
    net drops to its trunk on its own half.
    """
    right = Side(drawing, 1)
    high = "n" if low == "p" else "p"
    span = max(columns(units["p"] + units["n"], which))

    def half(net, sign, band, inner):
        strips = [x for x in columns(units[net], which) if x * sign > 0]
        return bus(right, strips, *band, reach=[sign * span, sign * inner])

    lower, upper = levels
    buses = {(low, -1): half(low, -1, lower, CROSS), (low, 1): half(low, 1, upper, CROSS),
             (high, -1): half(high, -1, upper, 0), (high, 1): half(high, 1, lower, 0)}

    # Crossing
    for sign in (-1, 1):
        right.via(sign * CROSS, buses[(low, sign)], 2, 3)
    wire(right, -CROSS, buses[(low, -1)], buses[(low, 1)])
    right.rect(METAL[3], -CROSS - 0.2, buses[(low, 1)] - 0.2, CROSS + 0.2, buses[(low, 1)] + 0.2)
    right.rect(METAL[2], -0.15, buses[(high, 1)], 0.15, buses[(high, -1)])

    for net, sign in (("p", -1), ("n", 1)):
        right.via(sign * trunk, buses[(net, sign)], 2, top, columns=2 if top > 3 else 1, rows=2)


def draw_matched(drawing):
    """The fold sources, cascodes, sinks and second-stage sources; returns the rows that bias legs join."""
    rows = {}

    # Sinks
    units = matched_row(drawing, "nmos", ROW_D, SINK, "p", RAIL_T1 + TIE_TOP)
    matched_buses(drawing, units, "drains", bands(ROW_D, finger(SINK), 2), SINK_TRUNK)
    rows["sink"] = units["p"] + units["n"]

    # Sink cascodes
    units = matched_row(drawing, "nmos", ROW_E, SINK_CASCODE, "n", RAIL_T2 + TIE_BOTTOM, sources=False)
    levels = bands(ROW_E, finger(SINK_CASCODE), 4)
    matched_buses(drawing, units, "sources", levels[:2], SINK_TRUNK, low="n")
    matched_buses(drawing, units, "drains", levels[2:], FIRST_STAGE)
    rows["ncas"] = units["p"] + units["n"]

    # Load cascodes
    units = matched_row(drawing, "pmos", ROW_F, LOAD_CASCODE, "p", RAIL_N0 + TIE_TOP, sources=False)
    levels = bands(ROW_F, finger(LOAD_CASCODE), 4)
    matched_buses(drawing, units, "sources", levels[:2], FOLD)
    matched_buses(drawing, units, "drains", levels[2:], FIRST_STAGE, low="n")
    rows["pcas"] = units["p"] + units["n"]

    # Controlled fold sources
    units = matched_row(drawing, "pmos", ROW_G, CONTROLLED, "n", RAIL_N1 + TIE_BOTTOM, bar="bottom")
    matched_buses(drawing, units, "drains", bands(ROW_G, finger(CONTROLLED), 2), FOLD)
    port(drawing, "cmfb", 2, 1, gate_line(drawing, units["p"] + units["n"], reach=[EDGE]))

    # Fixed fold sources
    units = matched_row(drawing, "pmos", ROW_H, FIXED, "p", RAIL_N1 + TIE_TOP)
    matched_buses(drawing, units, "drains", bands(ROW_H, finger(FIXED), 2), FOLD, low="n")
    rows["pbias"] = units["p"] + units["n"]

    # Second-stage sources
    units = matched_row(drawing, "pmos", ROW_I, SOURCE, "n", RAIL_N2 + TIE_BOTTOM, bar="bottom")
    matched_buses(drawing, units, "drains", bands(ROW_I, finger(SOURCE), 2), OUTPUT, top=5)
    port(drawing, "obias", 2, 1, gate_line(drawing, units["p"] + units["n"], reach=[EDGE]))
    return rows


# INPUT PAIR AND TAIL
def draw_pair(drawing):
    right, left = Side(drawing, 1), Side(drawing, -1)
    unit_size = Mos(PAIR.w / 4, PAIR.l, PAIR.fingers // 4)
    width, height = active_width(unit_size), finger(unit_size)
    places = (PAIR_GAP / 2 + width + PAIR_GAP, PAIR_GAP / 2)  # outer and inner unit of each half

    # The drain buses swap heights between the rows, so each fold node lies beside the tail bus once.
    rows = {ROW_B: (("inn", "inp"), "bottom", ("inp", "inn")), ROW_C: (("inp", "inn"), "top", ("inn", "inp"))}
    for y, (nets, bar, order) in rows.items():
        offsets = [-line for line in LINES] if bar == "bottom" else [height + line for line in LINES]
        lines = {net: y + offset for net, offset in zip(nets, offsets)}
        sources, drains, stubs = [], {"inp": [], "inn": []}, {"inp": [], "inn": []}
        for side in (left, right):
            for x, net in zip(places, nets):
                unit = Transistor(side, "nmos", x, y, *unit_size, bar=bar)
                gate = unit.gates[len(unit.gates) // 2]
                sources += [side.sign * column for column in unit.sources]
                drains[net] += [side.sign * column for column in unit.drains]
                stubs[net].append(side.sign * gate)
                wire(side, gate, unit.bar, lines[net], width=0.29, level=1)
                side.via(gate, lines[net], 1, 2)

            dummy = Transistor(side, "nmos", PAIR_GAP / 2 + 2 * (width + PAIR_GAP), y, height, PAIR.l, 1, bar=bar)
            dummy.short()
            dummy.strap(dummy.columns, RAIL_T1 + TIE_BOTTOM if y == ROW_C else ROW_C)

        # Tail buses at both ends shield the fold buses from the gate lines
        levels = bands(y, height, 4)
        right.via(0, bus(right, sources, *levels[0]), 2, 3, rows=2)
        bus(right, sources, *levels[3])
        for net, band in zip(order, levels[1:3]):
            trunk = -FOLD if net == "inp" else FOLD
            right.via(trunk, bus(right, drains[net], *band, reach=[trunk]), 2, 3, rows=2)

        # Gate lines
        for net, trunk in (("inp", -INPUT), ("inn", INPUT)):
            ends = stubs[net] + [trunk]
            right.rect(METAL[2], min(ends) - 0.15, lines[net] - 0.15, max(ends) + 0.15, lines[net] + 0.15)
            right.via(trunk, lines[net], 2, 4)

    # Inputs from the bottom edge between vss shields
    top = ROW_C + height + 2.15
    for net, x in (("inp", -INPUT), ("inn", INPUT)):
        wire(right, x, RAIL_T0, top, level=4)
        drawing.pin(net, 4, x - 0.2, RAIL_T0, x + 0.2, RAIL_T0 + 1.0)
    for x in (-2 * INPUT, 2 * INPUT):
        wire(right, x, RAIL_T0, RAIL_T1 + 1.0, level=4)
        for y in (RAIL_T0, RAIL_T1):
            right.via(x, y + 0.5, 1, 4)

    # Tail
    tail = Transistor(right, "nmos", -active_width(TAIL) / 2, ROW_A, *TAIL)
    tail.strap(tail.sources, RAIL_T0 + TIE_TOP)
    middle = bus(right, tail.drains, ROW_A + 0.4, ROW_A + finger(TAIL) - 0.4)
    right.via(0, middle, 2, 3, rows=2)
    wire(right, 0, middle, ROW_C + 0.9)
    return tail


# HALF CIRCUIT
def draw_half(drawing, sign):
    side = Side(drawing, sign)
    suffix = "p" if sign < 0 else "n"

    # Driver, its middle gate under the first-stage trunk
    x = FIRST_STAGE - GATE_OFFSET - DRIVER.l / 2 - DRIVER.fingers // 2 * (DRIVER.l + GATE_SPACE)
    driver = Transistor(side, "nmos", x, ROW_C + finger(PAIR) - finger(DRIVER), *DRIVER, bar="bottom")
    driver.strap(driver.sources, RAIL_T1 + TIE_BOTTOM)
    out = bus(side, driver.drains, driver.bottom + 0.3, driver.top - 0.3, reach=[OUTPUT])
    side.via(OUTPUT, out, 2, 5, columns=2, rows=2)
    side.via(FIRST_STAGE, driver.bar, 1, 3)

    # Trunks
    wire(side, FOLD, ROW_B + 1.5, ROW_H + finger(FIXED) - 0.3)
    wire(side, SINK_TRUNK, ROW_D + 0.3, ROW_E + finger(SINK_CASCODE) / 2)
    wire(side, FIRST_STAGE, driver.bar, RESISTOR_Z - 0.28)
    side.rect(METAL[5], OUTPUT - 1.5, out - 0.5, OUTPUT + 1.5, CAPACITOR)

    # Miller compensation
    width, length = NULLING_RESISTOR
    lower, upper = resistor(side, FIRST_STAGE - width / 2, RESISTOR_Z, width, length)
    side.via(FIRST_STAGE, lower, 1, 3)
    side.via(FIRST_STAGE, upper, 1, 6)
    side.rect(METAL[6], FIRST_STAGE - 0.82, upper - 0.82, FIRST_STAGE + 0.82, CAPACITOR + 1.0)
    side.via(FIRST_STAGE, OWN_Z, 4, 6)
    side.place("cmim", MILLER_X, CAPACITOR, w=um(MILLER[0]), l=um(MILLER[1]))
    side.place("cmim", CAPACITOR_X, CAPACITOR, w=um(CROSSED[0]), l=um(CROSSED[1]))
    side.rect(METAL[5], CAPACITOR_X + CROSSED[0], CAPACITOR, MILLER_X, CAPACITOR + MILLER[1])  # bottom plates joined
    plate = MILLER_X + MILLER[0] + 0.6
    middle = CAPACITOR + MILLER[1] / 2
    side.pin("out" + suffix, 5, plate - 1.0, middle - 1.0, plate, middle + 1.0)


# COMPENSATION SWITCHES AND RANGE SELECT
def draw_switches(drawing, sign):
    """The two switches of the crossed part's plate on one side; returns their gate columns."""
    side = Side(drawing, sign)
    crossed = short_gate(side, "nmos", CROSSED_SWITCH, NMOS_ROW, *SWITCH)
    own = short_gate(side, "nmos", OWN_SWITCH, NMOS_ROW, *SWITCH)
    low, high = bands(NMOS_ROW, finger(SWITCH), 2)

    # Plate to the sources of both, nulling nodes from the drains
    plate = bus(side, crossed.sources + own.sources, *high, reach=[CROSSED_PLATE])
    side.via(CROSSED_PLATE, plate, 2, 6)
    side.rect(METAL[6], CROSSED_PLATE - 0.82, plate - 0.82, CROSSED_PLATE + 0.82, CAPACITOR + 1.0)
    for device, line in ((crossed, OTHER_Z), (own, OWN_Z)):
        x = device.drains[0]
        side.via(x, bus(side, device.drains, *low), 2, 4)
        wire(side, x, sum(low) / 2, line, level=4)

    for device, line in ((crossed, RANGEB_LINE), (own, RANGEA_LINE)):
        x = device.gates[0]
        side.via(x, device.bar, 1, 2)
        side.rect(METAL[2], x - 0.15, device.bar, x + 0.15, line)
        side.via(x, line, 2, 3)
    return sign * crossed.gates[0], sign * own.gates[0]


def draw_range_select(drawing):
    """gsel to rangea on the left, rangea to rangeb on the right, the switch lines and the nulling nodes."""
    for sign, line in ((-1, RANGEA_LINE), (1, RANGEB_LINE)):
        side = Side(drawing, sign)
        pmos = short_gate(side, "pmos", INVERTER, PMOS_ROW, *INVERTER_PMOS, bar="top")
        nmos = short_gate(side, "nmos", INVERTER, NMOS_ROW, *INVERTER_NMOS, bar="bottom")
        gate = pmos.gates[0]
        side.rect(METAL[1], gate - 0.13, pmos.bar - 0.13, gate + 0.13, nmos.bar + 0.13)
        side.rect(METAL[1], GATE_TAP - 0.15, pmos.bar - 0.15, gate, pmos.bar + 0.15)
        side.via(GATE_TAP, pmos.bar, 1, 3)
        pmos.strap(pmos.sources, RAIL_N2 + TIE_TOP)
        nmos.strap(nmos.sources, RAIL_S + TIE_BOTTOM)

        drain = pmos.drains[0]
        side.via(drain, PMOS_ROW + 1.0, 1, 2)
        side.via(drain, NMOS_ROW + 0.5, 1, 2)
        side.rect(METAL[2], drain - 0.15, PMOS_ROW + 1.0, drain + 0.15, line)
        side.via(drain, line, 2, 3)

    # gsel from the left edge, rangea up to its line
    left, right = Side(drawing, -1), Side(drawing, 1)
    left.rect(METAL[3], GATE_TAP, pmos.bar - 0.15, EDGE, pmos.bar + 0.15)
    port(drawing, "gsel", 3, -1, pmos.bar)
    wire(right, GATE_TAP, pmos.bar, RANGEA_LINE, width=0.3)

    gates = {sign: draw_switches(drawing, sign) for sign in (-1, 1)}
    for line, k in ((RANGEB_LINE, 0), (RANGEA_LINE, 1)):
        drawing.rect(METAL[3], gates[-1][k] - 0.15, line - 0.15, gates[1][k] + 0.15, line + 0.15)

    # Nulling nodes: each side's own runs high to its own switch and crosses the centre line low
    # to the other side's crossed switch, zp on Metal4 and zn over Metal5.
    crossed = CROSSED_SWITCH + COLUMN_OFFSET + SWITCH.l + GATE_SPACE  # its first drain column
    jog, bridge = CROSSING
    right.rect(METAL[4], -FIRST_STAGE, OWN_Z - 0.2, -jog + 0.2, OWN_Z + 0.2)
    right.rect(METAL[4], -jog - 0.2, OTHER_Z - 0.2, -jog + 0.2, OWN_Z + 0.2)
    right.rect(METAL[4], -jog - 0.2, OTHER_Z - 0.2, crossed + 0.2, OTHER_Z + 0.2)
    right.rect(METAL[4], bridge - 0.2, OWN_Z - 0.2, FIRST_STAGE, OWN_Z + 0.2)
    right.via(bridge, OWN_Z, 4, 5)
    right.rect(METAL[5], bridge - 0.2, OTHER_Z - 0.2, bridge + 0.2, OWN_Z)
    right.rect(METAL[5], -bridge - 0.2, OTHER_Z - 0.2, bridge + 0.2, OTHER_Z + 0.2)
    right.via(-bridge, OTHER_Z, 4, 5)
    right.rect(METAL[4], -crossed - 0.2, OTHER_Z - 0.2, -bridge + 0.2, OTHER_Z + 0.2)

    # Well tongue for the inverters, ptap strip over the switches fed from the vss strip below
    drawing.rect(NWELL, -INVERTER_WELL, RAIL_N2 + 1.0, INVERTER_WELL, PMOS_ROW + 2.7)
    reach = OWN_SWITCH + active_width(SWITCH) + 1.0
    tie(drawing, "ptap1", -reach, reach, RAIL_S)
    for y in (RAIL_T2, RAIL_S):
        right.via(0, y + 0.5, 1, 4)
    wire(right, 0, RAIL_T2 + 0.5, RAIL_S + 0.5, level=4)


# BIAS LEGS
def draw_bias(drawing, rows, tail):
    left, right = Side(drawing, -1), Side(drawing, 1)

    # Cascode bias of the load cascodes
    mirror = Transistor(left, "nmos", PCAS_MIRROR_X, ROW_A + finger(TAIL) - finger(PCAS_MIRROR), *PCAS_MIRROR)
    mirror.strap(mirror.sources, RAIL_T0 + TIE_TOP)
    mirror.bar_metal(mirror.gates[0] - 0.2, mirror.gates[0] + 0.2)  # a bar on one finger is under the least Metal1 area
    start = bus(left, mirror.drains, mirror.bottom + 0.3, mirror.top - 0.3, reach=[PCAS])
    left.via(PCAS, start, 2, 3)
    port(drawing, "nbias", 2, -1, gate_line(drawing, [tail, mirror], reach=[-EDGE]))

    top = ROW_F + finger(LOAD_CASCODE)
    # The diode's source goes straight to the tie strip under the load cascodes, with no resistor
    diode = Transistor(left, "pmos", PCAS_DIODE_X, top - finger(PCAS_DIODE), *PCAS_DIODE)
    diode.diode()
    diode.strap(diode.sources, RAIL_N0 + TIE_TOP)
    y = gate_line(drawing, rows["pcas"] + [diode], reach=[-PCAS])
    left.via(PCAS, y, 2, 3)
    wire(left, PCAS, start, y)

    # Sink bias
    sink_mirror = Transistor(right, "pmos", SINK_MIRROR_X, top - finger(SINK_MIRROR), *SINK_MIRROR)
    sink_mirror.strap(sink_mirror.sources, RAIL_N0 + TIE_TOP)
    nsink_x = SINK_MIRROR_X + active_width(SINK_MIRROR) / 2
    start = bus(right, sink_mirror.drains, *bands(sink_mirror.bottom, finger(SINK_MIRROR), 2)[0], reach=[nsink_x])
    right.via(nsink_x, start, 2, 3)

    x = row_end(SINK) + BIAS_GAP
    diode = Transistor(right, "nmos", x, ROW_D + finger(SINK) - finger(SINK_DIODE), *SINK_DIODE)
    diode.diode()
    diode.strap(diode.sources, RAIL_T1 + TIE_TOP)
    y = gate_line(drawing, rows["sink"] + [diode], reach=[nsink_x])
    right.via(nsink_x, y, 2, 3)
    wire(right, nsink_x, y, start)

    # Cascode bias of the sink cascodes, beside the sink bias
    ncas_mirror = Transistor(right, "pmos", NCAS_MIRROR_X, top - finger(NCAS_MIRROR), *NCAS_MIRROR)
    ncas_mirror.strap(ncas_mirror.sources, RAIL_N0 + TIE_TOP)
    ncas_x = NCAS_MIRROR_X + active_width(NCAS_MIRROR) / 2
    start = bus(right, ncas_mirror.drains, *bands(ncas_mirror.bottom, finger(NCAS_MIRROR), 2)[0], reach=[ncas_x])
    right.via(ncas_x, start, 2, 3)

    x = max(x + active_width(SINK_DIODE), nsink_x) + BIAS_GAP
    diode = Transistor(right, "nmos", x, ROW_D + finger(SINK) - finger(NCAS_DIODE), *NCAS_DIODE)
    diode.diode()
    y = gate_line(drawing, [diode], reach=[ncas_x])
    right.via(ncas_x, y, 2, 3)
    line = gate_line(drawing, rows["ncas"], reach=[ncas_x])
    right.via(ncas_x, line, 2, 3)
    wire(right, ncas_x, y, start)

    band = bands(diode.bottom, finger(NCAS_DIODE), 2)[0]
    head = sum(band) / 2
    inner, outer = across(drawing, x + active_width(NCAS_DIODE) + RESISTOR_GAP, head, *NCAS_RESISTOR)
    right.via(inner, bus(right, diode.sources, *band, reach=[inner]), 1, 2)
    right.rect(METAL[1], outer - 0.2, RAIL_T1 + 0.5, outer + 0.2, head)

    # Pbias
    y = gate_line(drawing, [sink_mirror, ncas_mirror], reach=[PBIAS])
    right.via(PBIAS, y, 2, 3)
    line = gate_line(drawing, rows["pbias"], reach=[EDGE])
    right.via(PBIAS, line, 2, 3)
    wire(right, PBIAS, y, line)
    port(drawing, "pbias", 2, 1, line)


# TIES AND SUPPLIES
def draw_supplies(drawing):
    for y in (RAIL_T0, RAIL_T1, RAIL_T2):
        tie(drawing, "ptap1", -EDGE, EDGE, y)
    for y in (RAIL_N0, RAIL_N1, RAIL_N2):
        tie(drawing, "ntap1", -EDGE + 0.3, EDGE - 0.3, y)
    drawing.rect(NWELL, -EDGE, RAIL_N0 - 0.5, EDGE, RAIL_N2 + 1.5)

    for sign in (-1, 1):
        side = Side(drawing, sign)
        for net, rails in (("vss", (RAIL_T0, RAIL_T1, RAIL_T2)), ("vdd", (RAIL_N0, RAIL_N1, RAIL_N2))):
            wire(side, STRAP, rails[0], rails[-1] + 1.0, width=1.0)
            for y in rails:
                side.via(STRAP, y + 0.5, 1, 3, columns=2, rows=2)
            side.pin(net, 3, STRAP - 0.5, rails[0] + 3.0, STRAP + 0.5, rails[0] + 5.0)


def draw_ota(drawing):
    tail = draw_pair(drawing)
    rows = draw_matched(drawing)
    for sign in (-1, 1):
        draw_half(drawing, sign)
    draw_range_select(drawing)
    draw_bias(drawing, rows, tail)
    draw_supplies(drawing)


if __name__ == "__main__":
    build("vitsa_ota", draw_ota, sys.argv[1])
