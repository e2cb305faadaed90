import sys

from drawing import (BAR_OFFSET, METAL, NWELL, Side, Transistor, build, bus, resistor, tie,
                     wire)

# FLOORPLAN (um, centre line at x = 0)
RAIL_T0, ROW_A, ROW_B, ROW_C, RAIL_T2 = 0.0, 2.0, 9.6, 16.6, 25.2
RAIL_N0, ROW_D, ROW_E, RAIL_N1, ROW_F, RAIL_N2 = 27.5, 29.5, 40.5, 49.5, 52.0, 57.0
RESISTOR_Z, CAPACITOR = 60.0, 66.0
FOLD, INPUT, FIRST_STAGE, OUTPUT, CASCODE_BIAS = 9.2, 10.0, 12.5, 19.0, 22.9  # trunks of the right half
CASCODE_GATE, CMFB, PBIAS = 11.6, 30.0, 33.0  # gate bar taps of the right half
PAIR_UNITS, DUMMY = (0.25, 3.69), 7.13
BIAS_RESISTOR = 51.5


# HALF CIRCUIT
def draw_half(drawing, sign):
    side = Side(drawing, sign)
    suffix = "p" if sign < 0 else "n"

    # Second stage sink
    sink_out = Transistor(side, "nmos", 15.0, ROW_A, 104, 1, 26)
    sink_out.strap(sink_out.sources, RAIL_T0 + 0.97)
    sink_out.bar_metal(0, sink_out.gates[-1])
    bus(side, sink_out.drains, ROW_A + 0.4, ROW_A + 3.6)
    side.via(OUTPUT, ROW_A + 2.0, 2, 5, columns=2, rows=2)

    # First stage sink and cascode
    sink_cascode = Transistor(side, "nmos", 10.5, ROW_B, 32, 0.5, 4, bar="bottom")
    sink = Transistor(side, "nmos", 15.0, ROW_B, 16, 1, 4, bar="bottom")
    sink.strap(sink.sources, RAIL_T2 + 0.03)
    wire(side, sink.gates[1], sink_out.bar, sink.bar, width=0.26, level=1)
    bus(side, sink_cascode.sources + sink.drains, ROW_B + 0.4, ROW_B + 3.6)
    first = bus(side, sink_cascode.drains, ROW_B + 5.4, ROW_B + 7.6, reach=[FIRST_STAGE])
    side.via(FIRST_STAGE, first, 2, 3, rows=2)
    side.via(CASCODE_GATE, sink_cascode.bar, 1, 4)

    # Second stage source
    source_out = Transistor(side, "pmos", 8.0, ROW_D, 176, 0.5, 22)
    source_out.strap(source_out.sources, RAIL_N0 + 0.97)
    bus(side, source_out.drains, ROW_D + 4.0, ROW_D + 7.6)
    side.via(OUTPUT, ROW_D + 5.8, 2, 5, columns=2, rows=2)
    side.via(FIRST_STAGE, source_out.bar, 1, 3)

    # Cascode and controlled fold source
    load_cascode = Transistor(side, "pmos", 0.75, ROW_E, 192, 0.5, 24, bar="bottom")
    controlled = Transistor(side, "pmos", 23.5, ROW_E, 80, 0.5, 20, bar="bottom")
    controlled.strap(controlled.sources, RAIL_N1 + 0.03)
    load_cascode.bar_metal(0, load_cascode.gates[-1])
    fold = bus(side, load_cascode.sources + controlled.drains, ROW_E + 0.5, ROW_E + 3.3)
    side.via(FOLD, fold, 2, 3, rows=2)
    first = bus(side, load_cascode.drains, ROW_E + 4.7, ROW_E + 7.5)
    side.via(FIRST_STAGE, first, 2, 3, rows=2)
    side.via(CMFB, controlled.bar, 1, 4)

    # Fixed fold source
    fixed = Transistor(side, "pmos", 0.75, ROW_F, 136, 1, 34, bar="bottom")
    fixed.strap(fixed.sources, RAIL_N2 + 0.03)
    fixed.bar_metal(0, fixed.gates[-1])
    fold = bus(side, fixed.drains, ROW_F + 0.4, ROW_F + 3.6)
    side.via(FOLD, fold, 2, 3, rows=2)

    wire(side, FOLD, ROW_B + 2.9, ROW_F + 2.0)
    wire(side, FIRST_STAGE, ROW_B + 6.5, RESISTOR_Z - 0.28)

    # Miller compensation
    lower, upper = resistor(side, FIRST_STAGE - 1.0, RESISTOR_Z, 2, 3)
    side.via(FIRST_STAGE, lower, 1, 3)
    side.via(FIRST_STAGE, upper, 1, 6)
    side.rect(METAL[6], FIRST_STAGE - 0.82, upper - 0.82, FIRST_STAGE + 0.82, CAPACITOR + 0.1)
    side.place("cmim", 1.5, CAPACITOR, w="51.6u", l="51.6u")
    side.rect(METAL[5], OUTPUT - 1.5, ROW_A + 1.4, OUTPUT + 1.5, CAPACITOR)
    side.label("out" + suffix, 5, OUTPUT, ROW_E)
    return load_cascode


# INPUT PAIR
def draw_pair(drawing):
    right, left = Side(drawing, 1), Side(drawing, -1)
    rows = {ROW_B: ("inn", "inp"), ROW_C: ("inp", "inn")}  # outer and inner unit of each half
    for y, nets in rows.items():
        bar = "bottom" if y == ROW_B else "top"
        lines = dict(zip(nets, (y - 1.3, y - 2.0) if bar == "bottom" else (y + 7.3, y + 8.0)))
        sources, drains, stubs = [], {"inp": [], "inn": []}, {"inp": [], "inn": []}
        for side in (left, right):
            for x, net in zip(PAIR_UNITS[::-1], nets):
                unit = Transistor(side, "nmos", x, y, 18, 0.5, 3, bar=bar)
                sources += [side.sign * column for column in unit.sources]
                drains[net] += [side.sign * column for column in unit.drains]
                stubs[net].append(side.sign * unit.gates[1])
                wire(side, unit.gates[1], unit.bar, lines[net], width=0.29, level=1)
                side.via(unit.gates[1], lines[net], 1, 2)

            # Dummy
            dummy = Transistor(side, "nmos", DUMMY, y, 6, 0.5, 1, bar=bar)
            dummy.short()
            dummy.strap(dummy.columns, RAIL_T2 + 0.03 if y == ROW_C else ROW_C)

        tail = bus(right, sources, y + 0.2, y + 1.6)
        right.via(0, tail, 2, 3, rows=2)
        for net, trunk, low in (("inp", -FOLD, 2.3), ("inn", FOLD, 4.4)):
            fold = bus(right, drains[net], y + low, y + low + 1.4, reach=[trunk])
            right.via(trunk, fold, 2, 3, rows=2)

        # Gate lines
        for net, trunk in (("inp", -INPUT), ("inn", INPUT)):
            ends = stubs[net] + [trunk]
            right.rect(METAL[2], min(ends) - 0.15, lines[net] - 0.15, max(ends) + 0.15, lines[net] + 0.15)
            right.via(trunk, lines[net], 2, 3)

    for side, net in ((left, "inp"), (right, "inn")):
        wire(side, INPUT, ROW_B - 2.15, ROW_C + 8.15)
        side.label(net, 3, INPUT, ROW_C)
    wire(right, 0, ROW_A + 2.0, ROW_C + 0.9)


def draw_ota(drawing):
    right, left = Side(drawing, 1), Side(drawing, -1)
    load_cascode = {sign: draw_half(drawing, sign) for sign in (-1, 1)}
    draw_pair(drawing)

    # TAIL
    tail = Transistor(right, "nmos", -13.95, ROW_A, 80, 1, 20)
    tail.strap(tail.sources, RAIL_T0 + 0.97)
    tail_bus = bus(right, tail.drains, ROW_A + 0.4, ROW_A + 3.6)
    right.via(0, tail_bus, 2, 3, rows=2)
    right.label("nbias", 1, 0, tail.bar)

    # PCAS BIAS
    mirror = Transistor(left, "nmos", 22.3, ROW_B, 4, 1, 1, bar="bottom")
    mirror.strap(mirror.sources, RAIL_T2 + 0.03)
    wire(left, mirror.gates[0], tail.bar, mirror.bar, width=0.26, level=1)
    start = bus(left, mirror.drains, ROW_B + 1.0, ROW_B + 2.0, reach=[CASCODE_BIAS])
    left.via(CASCODE_BIAS, start, 2, 3)

    diode = Transistor(left, "pmos", 30.0, ROW_D, 6, 0.5, 1)
    diode.diode()
    pcas = bus(left, diode.drains, ROW_D + 0.8, ROW_D + 3.0, reach=[CASCODE_BIAS])
    left.via(CASCODE_BIAS, pcas, 2, 3)

    cascode = load_cascode[-1]
    cascode.bar_metal(0, CASCODE_BIAS)
    left.via(CASCODE_BIAS, cascode.bar, 1, 3)
    wire(left, CASCODE_BIAS, start, cascode.bar)

    lower, upper = resistor(left, BIAS_RESISTOR, ROW_D + 0.5, 1, 22)
    bus(left, diode.sources, lower - 0.15, lower + 0.15, reach=[BIAS_RESISTOR + 0.5])
    left.via(BIAS_RESISTOR + 0.5, lower, 1, 2)
    left.rect(METAL[1], 48.7, upper - 0.15, BIAS_RESISTOR + 1.0, upper + 0.15)
    left.via(49.0, upper, 1, 3, columns=2, rows=2)

    # NCAS BIAS
    diode = Transistor(right, "nmos", 22.3, ROW_B, 1, 0.5, 1, bar="bottom")
    diode.diode()
    right.via(CASCODE_BIAS, diode.bar, 1, 4)
    right.rect(METAL[4], -CASCODE_GATE - 0.15, diode.bar - 0.15, CASCODE_BIAS + 0.15, diode.bar + 0.15)

    mirror = Transistor(right, "pmos", 30.0, ROW_D, 16, 1, 4)
    mirror.strap(mirror.sources, RAIL_N0 + 0.97)
    ncas = bus(right, mirror.drains, ROW_D + 0.8, ROW_D + 3.0, reach=[CASCODE_BIAS])
    right.via(CASCODE_BIAS, ncas, 2, 3)
    wire(right, CASCODE_BIAS, diode.bar, ncas)

    lower, upper = resistor(right, BIAS_RESISTOR, ROW_B + 0.53, 1, 16)
    bus(right, diode.sources, lower - 0.15, lower + 0.15, reach=[BIAS_RESISTOR + 0.5])
    right.via(BIAS_RESISTOR + 0.5, lower, 1, 2)
    right.rect(METAL[1], 49.0, RAIL_T2 + 0.23, BIAS_RESISTOR + 1.0, upper + 0.15)

    # PBIAS AND CMFB
    right.via(PBIAS, mirror.bar, 1, 3)
    right.via(PBIAS, ROW_F - BAR_OFFSET, 1, 3)
    wire(right, PBIAS, mirror.bar, ROW_F - BAR_OFFSET)
    right.label("pbias", 1, 0, ROW_F - BAR_OFFSET)
    right.rect(METAL[4], -CMFB - 0.15, ROW_E - BAR_OFFSET - 0.2, CMFB + 0.15, ROW_E - BAR_OFFSET + 0.2)
    right.label("cmfb", 4, 0, ROW_E - BAR_OFFSET)

    # TIES AND SUPPLIES
    tie(drawing, "ptap1", -53.0, 53.0, RAIL_T0)
    tie(drawing, "ptap1", -50.5, 50.5, RAIL_T2)
    for y in (RAIL_N0, RAIL_N1, RAIL_N2):
        tie(drawing, "ntap1", -49.5, 49.5, y)
    drawing.rect(NWELL, -50.0, RAIL_N0 - 0.5, 50.0, RAIL_N2 + 1.5)
    for side in (left, right):
        for x in (35.0, 50.0):
            wire(side, x, RAIL_T0, RAIL_T2 + 1.0, width=1.0)
            for y in (RAIL_T0, RAIL_T2):
                side.via(x, y + 0.5, 1, 3, columns=2, rows=2)
        for x in (45.0, 49.0):
            wire(side, x, RAIL_N0, RAIL_N2 + 1.0, width=1.0)
            for y in (RAIL_N0, RAIL_N1, RAIL_N2):
                side.via(x, y + 0.5, 1, 3, columns=2, rows=2)
    right.label("vss", 3, 50.0, ROW_B)
    right.label("vdd", 3, 49.0, ROW_E)


if __name__ == "__main__":
    build("vitsa_ota", draw_ota, sys.argv[1])
