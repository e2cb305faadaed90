import sys

from drawing import (EXTBLOCK, METAL, NWELL, PSD, SALBLOCK, Side, bus, build, rail, short_gate, tie, um, wire)

# RESISTOR ARRAY (um, centre line at x = 0)
# Side p (inp to outn) runs left to right on the odd places and side n (inn to outp) right to left
# on the even ones. Side n is then the mirror image of side p, every link joins units two places
# apart, and tp1, tp3 sit at the mirror places of tn1, tn3. Each side is drawn in its own mirrored
# coordinates, with x growing away from the centre line.
UNITS = 33
UNIT = (4.0, 10.0)  # w, l of every rppd unit
PITCH = 4.6
HEADS = (-0.28, UNIT[1] + 0.28)  # contact strip centres, bottom and top
NEAR, FAR = 0.8, 1.6  # link tracks beyond a contact strip
STUB = 1.0  # Metal1 width from a contact strip to its track

# A link on the near track of one side passes the far track's links of the other, so the tracks swap
# between the ends: every unit has one near and one far stub.
TRACKS = {-1: (HEADS[0] - NEAR, HEADS[1] + FAR), 1: (HEADS[0] - FAR, HEADS[1] + NEAR)}

# EDGES
DUMMY_STRAP = (UNITS + 0.5) * PITCH + UNIT[0] / 2 + 0.5  # outside the end dummy
TRUNK = DUMMY_STRAP + 1.3  # inp, inn up to the switch well
EDGE = TRUNK + 2.0
RAIL_BOTTOM = -4.0  # ptap strip under the array
RAIL_TOP = 25.0  # ptap strip along the top edge
TOP = RAIL_TOP + 1.0

# SWITCHES AND INVERTERS, along the top edge that faces the OTA's inputs
WELL_BOTTOM = 14.0  # 4 um clear of the resistor bodies
WELL_TIE = 14.3
SWITCH = (32, 0.13, 8)
SWITCH_CENTRE = 2.19  # middle source column from the diffusion edge
SWITCH_ROW = 16.2
SWITCH_WELL_TOP = 21.0
SELB_LINE, SELA_LINE = 22.0, 22.8  # Metal3
INPUT_LINE = 23.8  # Metal4, xp and xn
INPUT_PIN = 6.0
INVERTER = 1.0  # from the centre line to each inverter's inner diffusion edge
INVERTER_PMOS, INVERTER_NMOS = 16.2, 19.6  # the gate bars meet between the rows
INVERTER_WELL = 3.8
GSEL_PIN, VDD_PIN = -0.45, 3.0
GATE_TAP = 0.45


def unit_centre(k):
    """Centre of unit k (1 to 33) of a side, in that side's coordinates."""
    return (UNITS + 1.5 - 2 * k) * PITCH


def draw_array(drawing):
    first = -(UNITS + 0.5) * PITCH - UNIT[0] / 2
    for place in range(2 * UNITS + 2):
        drawing.place("rppd", first + place * PITCH, 0, w=um(UNIT[0]), l=um(UNIT[1]), b="0")

    # The gaps between units are narrower than the SalBlock, pSD and EXTBlock spacings, so one cover fills them.
    last = -first
    drawing.rect(PSD, first - 0.18, -0.61, last + 0.18, UNIT[1] + 0.61)
    drawing.rect(EXTBLOCK, first - 0.18, -0.61, last + 0.18, UNIT[1] + 0.61)
    drawing.rect(SALBLOCK, first - 0.2, 0, last + 0.2, UNIT[1])

    # End dummies to vss
    for sign in (-1, 1):
        side = Side(drawing, sign)
        centre = (UNITS + 0.5) * PITCH
        for head in HEADS:
            side.rect(METAL[1], centre, head - 0.15, DUMMY_STRAP + 0.15, head + 0.15)
        side.rect(METAL[1], DUMMY_STRAP - 0.15, RAIL_BOTTOM + 0.5, DUMMY_STRAP + 0.15, HEADS[1] + 0.15)


def draw_string(drawing, sign, output):
    """One side's 33 units in series; returns the x of its taps after units 1 and 3."""
    side = Side(drawing, sign)
    bottom, top = TRACKS[sign]
    centres = [unit_centre(k) for k in range(1, UNITS + 1)]

    # Every unit carries the same two stubs and two vias
    for x in centres:
        for head, track in zip(HEADS, (bottom, top)):
            side.rect(METAL[1], x - STUB / 2, min(head, track), x + STUB / 2, max(head, track))
            side.via(x, track, 1, 2, columns=2)

    # Links, the top ones after the odd units
    for k in range(UNITS - 1):
        y = top if k % 2 == 0 else bottom
        side.rect(METAL[2], centres[k + 1] - 0.35, y - 0.15, centres[k] + 0.35, y + 0.15)

    # Kelvin input to its trunk, output to the far edge
    side.rect(METAL[2], centres[0] - 0.35, bottom - 0.15, TRUNK, bottom + 0.15)
    side.via(TRUNK, bottom, 2, 3)
    side.rect(METAL[2], -EDGE, top - 0.15, centres[-1] + 0.35, top + 0.15)
    side.pin(output, 2, -EDGE, top - 0.15, -EDGE + 1.0, top + 0.15)
    return (centres[0] + centres[1]) / 2, (centres[2] + centres[3]) / 2


def draw_switches(drawing, sign, kelvin, taps, output):
    """The two tap switches of one side in a well on the side's Kelvin input; returns their gate taps."""
    side = Side(drawing, sign)
    top = TRACKS[sign][1]
    switches = []
    for x in taps:
        device = short_gate(side, "pmos", x - SWITCH_CENTRE, SWITCH_ROW, *SWITCH)
        centre = device.sources[len(device.sources) // 2]
        drain = bus(side, device.drains, SWITCH_ROW + 0.3, SWITCH_ROW + 1.5)
        source = bus(side, device.sources, SWITCH_ROW + 2.5, SWITCH_ROW + 3.7)
        wire(side, centre, top, drain)
        side.via(centre, top, 2, 3)
        side.via(centre, drain, 2, 3)
        side.via(centre, source, 2, 4)
        wire(side, centre, source, INPUT_LINE, level=4)
        switches.append(device)

    # Well and its tie on the Kelvin input
    left = min(taps) - SWITCH_CENTRE - 1.0
    right = max(taps) + SWITCH_CENTRE + 1.0
    side.rect(NWELL, left, WELL_BOTTOM, right, SWITCH_WELL_TOP)
    side.place("ntap1", left + 0.5, WELL_TIE, w=um(right - left - 1.0), l="1u")
    side.rect(METAL[1], right - 1.0, WELL_TIE + 0.35, TRUNK, WELL_TIE + 0.65)
    side.via(TRUNK, WELL_TIE + 0.5, 1, 3)
    wire(side, TRUNK, RAIL_BOTTOM, WELL_TIE + 0.5)
    side.pin(kelvin, 3, TRUNK - 0.2, RAIL_BOTTOM, TRUNK + 0.2, RAIL_BOTTOM + 1.0)

    # OTA input to the top edge
    ends = [INPUT_PIN] + [device.sources[len(device.sources) // 2] for device in switches]
    side.rect(METAL[4], min(ends) - 0.3, INPUT_LINE - 0.3, max(ends) + 0.3, INPUT_LINE + 0.3)
    side.rect(METAL[4], INPUT_PIN - 0.3, INPUT_LINE, INPUT_PIN + 0.3, TOP)
    side.pin(output, 4, INPUT_PIN - 0.3, TOP - 1.0, INPUT_PIN + 0.3, TOP)

    # Gates up to their lines, range B on tap 1 and range A on tap 3
    for device, line in zip(switches, (SELB_LINE, SELA_LINE)):
        x = device.gates[0]
        side.via(x, device.bar, 1, 2)
        side.rect(METAL[2], x - 0.15, device.bar, x + 0.15, line)
        side.via(x, line, 2, 3)
    return [sign * device.gates[0] for device in switches]


def draw_inverters(drawing):
    """gsel to selb on the left, selb to sela on the right, mirrored so that the drains face outwards."""
    for sign, line in ((-1, SELB_LINE), (1, SELA_LINE)):
        side = Side(drawing, sign)
        pmos = short_gate(side, "pmos", INVERTER, INVERTER_PMOS, 2, 0.13, 1, bar="top")
        nmos = short_gate(side, "nmos", INVERTER, INVERTER_NMOS, 1, 0.13, 1, bar="bottom")
        gate = pmos.gates[0]
        side.rect(METAL[1], gate - 0.13, pmos.bar - 0.13, gate + 0.13, nmos.bar + 0.13)
        side.rect(METAL[1], GATE_TAP - 0.15, pmos.bar - 0.15, gate, pmos.bar + 0.15)
        pmos.strap(pmos.sources, WELL_TIE + 0.97)
        nmos.strap(nmos.sources, RAIL_TOP + 0.03)

        drain = pmos.drains[0]
        side.via(drain, INVERTER_PMOS + 1.0, 1, 2)
        side.via(drain, INVERTER_NMOS + 0.5, 1, 2)
        side.rect(METAL[2], drain - 0.15, INVERTER_PMOS + 1.0, drain + 0.15, line)
        side.via(drain, line, 2, 3)

    # gsel from the top edge, selb up to its line
    x, y = GSEL_PIN, pmos.bar
    drawing.via(x, y, 1, 2, columns=1, rows=1)
    drawing.rect(METAL[2], x - 0.15, y, x + 0.15, TOP)
    drawing.pin("gsel", 2, x - 0.15, TOP - 1.0, x + 0.15, TOP)
    Side(drawing, 1).via(GATE_TAP, y, 1, 3)
    wire(Side(drawing, 1), GATE_TAP, y, SELB_LINE, width=0.3)

    # Well and its tie on vdd
    drawing.rect(NWELL, -INVERTER_WELL, WELL_BOTTOM, INVERTER_WELL, INVERTER_PMOS + 2.7)
    tie(drawing, "ntap1", -INVERTER_WELL + 0.3, INVERTER_WELL - 0.3, WELL_TIE)
    drawing.via(VDD_PIN, WELL_TIE + 0.5, 1, 2, columns=1, rows=1)
    drawing.rect(METAL[2], VDD_PIN - 0.15, WELL_TIE + 0.5, VDD_PIN + 0.15, TOP)
    drawing.pin("vdd", 2, VDD_PIN - 0.15, TOP - 1.0, VDD_PIN + 0.15, TOP)


def draw_supplies(drawing):
    for y in (RAIL_BOTTOM, RAIL_TOP):
        tie(drawing, "ptap1", -EDGE, EDGE, y)
        rail(drawing, "vss", 1, -EDGE, EDGE, y + 0.03, y + 0.97)
    for sign in (-1, 1):
        Side(drawing, sign).rect(METAL[1], EDGE - 1.0, RAIL_BOTTOM + 0.03, EDGE, RAIL_TOP + 0.97)


def draw_fbnet(drawing):
    draw_array(drawing)
    gates = {}
    for sign, kelvin, output, source in ((-1, "inp", "outn", "xp"), (1, "inn", "outp", "xn")):
        taps = draw_string(drawing, sign, output)
        gates[sign] = draw_switches(drawing, sign, kelvin, taps, source)
    draw_inverters(drawing)

    # Gate lines from one side's switches to the other's
    for line, k in ((SELB_LINE, 0), (SELA_LINE, 1)):
        drawing.rect(METAL[3], gates[-1][k] - 0.15, line - 0.15, gates[1][k] + 0.15, line + 0.15)
    draw_supplies(drawing)


if __name__ == "__main__":
    build("vitsa_fbnet", draw_fbnet, sys.argv[1])
