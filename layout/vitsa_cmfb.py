import sys

from drawing import (EXTBLOCK, METAL, NWELL, PSD, SALBLOCK, active_size, build, extend, gate_bar,
                     microns, middle, place_mos, rail)

# SENSE DIVIDER
SEGMENT_LENGTH = 27.5
PITCH = 1.2
PATTERN = "ABBA" * 7  # xrsp on A, xrsn on B, a dummy at each end

# BYPASS CAPACITORS
# They sit beside the error amplifier, so that no plate covers a stripe of either sense resistor.
CAP_SIDE = 16.5
CAP_INNER = 12.5  # inner MIM edge, with the bottom plate 1.2 um clear of the NMOS row
CAP_TOP = -5.0  # bottom plates below the vss rail and the pair gates
PLATE_MARGIN = 0.6  # Metal5 bottom plate beyond the MIM, as the kit's cmim draws it
CM_TAP = 13.5  # cm drops to the top plates here, clear of both bottom plates and inside the top ones

# PORTS
# The bottom edge is to face vitsa_ota at the level above, so every signal port leaves there.
OUTPUT_COLUMN = 19.0
PIN_LENGTH = 1.0

# ERROR AMPLIFIER
NMOS_TOP = -4.5
PMOS_TOP = NMOS_TOP - 6.2
PAIR_GAP = 0.8
LOAD_GAP = 1.0
TAIL = dict(w="24u", l="1u", ng="6")
PAIR = dict(w="30u", l="0.5u", ng="6")
LOAD = dict(w="36u", l="0.5u", ng="9")


def draw_stripes(drawing):
    """Place the rppd stripes; returns each stripe's bottom and top head centres."""
    count = len(PATTERN) + 2
    first = -(count - 1) * PITCH / 2 - 0.25
    heads = []
    for k in range(count):
        x = first + k * PITCH
        drawing.place("rppd", x, 0, w="0.5u", l=f"{SEGMENT_LENGTH}u", b="0")
        heads.append(((x + 0.25, -0.28), (x + 0.25, SEGMENT_LENGTH + 0.28)))

    # The gaps between stripes are narrower than the SalBlock, pSD and EXTBlock spacings, so one cover fills them.
    last = first + (count - 1) * PITCH
    drawing.rect(PSD, first - 0.18, -0.61, last + 0.68, SEGMENT_LENGTH + 0.61)
    drawing.rect(EXTBLOCK, first - 0.18, -0.61, last + 0.68, SEGMENT_LENGTH + 0.61)
    drawing.rect(SALBLOCK, first - 0.2, 0, last + 0.7, SEGMENT_LENGTH)
    return heads


def link(drawing, start, end):
    (left, y), (right, _) = sorted([start, end])
    if right - left < 1.5 * PITCH:
        drawing.rect(METAL[1], left - 0.23, y - 0.15, right + 0.23, y + 0.15)
        return
    drawing.via(left, y, 1, 2, columns=1, rows=1)
    drawing.via(right, y, 1, 2, columns=1, rows=1)
    drawing.rect(METAL[2], left - 0.145, y - 0.15, right + 0.145, y + 0.15)


def chain(drawing, heads, positions):
    """Join the stripes at positions in series; returns the bottom heads left free at both ends."""
    for j in range(len(positions) - 1):
        end = 1 if j % 2 == 0 else 0
        link(drawing, heads[positions[j]][end], heads[positions[j + 1]][end])
    return heads[positions[0]][0], heads[positions[-1]][0]


def draw_cmfb(drawing):
    heads = draw_stripes(drawing)
    cm_y = -1.1
    out_y = -2.0
    rail_top = -2.4
    plate_top = CAP_TOP + PLATE_MARGIN
    bottom = CAP_TOP - CAP_SIDE - PLATE_MARGIN
    edge = CAP_INNER + CAP_SIDE + PLATE_MARGIN

    # SERIES CHAINS
    # xrsp runs left to right and xrsn right to left, so each output enters at its own end.
    a_positions = [k + 1 for k, name in enumerate(PATTERN) if name == "A"]
    b_positions = [k + 1 for k, name in enumerate(PATTERN) if name == "B"][::-1]
    outp_head, cm_p = chain(drawing, heads, a_positions)
    outn_head, cm_n = chain(drawing, heads, b_positions)

    # DUMMIES TO VSS
    for k, side in ((0, -1), (len(heads) - 1, 1)):
        x = heads[k][0][0]
        outer = x + 0.85 * side
        drawing.rect(METAL[1], min(outer, outer + 0.3 * side), rail_top - 0.1,
                     max(outer, outer + 0.3 * side), heads[k][1][1] + 0.15)
        for head in heads[k]:
            drawing.rect(METAL[1], min(x, outer), head[1] - 0.15, max(x, outer), head[1] + 0.15)

    # SENSE NODE
    for x, y in (cm_p, cm_n):
        drawing.rect(METAL[1], x - 0.15, cm_y, x + 0.15, y)
        drawing.via(x, cm_y, 1, 3)
    left, right = sorted((cm_p[0], cm_n[0]))
    drawing.rect(METAL[3], left, cm_y - 0.15, right, cm_y + 0.15)

    # BYPASS CAPACITORS
    cap = dict(w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    drawing.place("cmim", -CAP_INNER - CAP_SIDE, CAP_TOP - CAP_SIDE, **cap)
    drawing.place("cmim", CAP_INNER + CAP_SIDE, CAP_TOP - CAP_SIDE, rotation=2, mirror=True, **cap)
    for x in (-CM_TAP, CM_TAP):
        drawing.rect(METAL[3], x - 0.15, out_y, x + 0.15, cm_y)
        drawing.via(x, out_y, 3, 6)
        drawing.rect(METAL[6], x - 0.82, CAP_TOP - 1.0, x + 0.82, out_y)

    # OUTPUTS
    for (x, y), side, name in ((outp_head, -1, "outp"), (outn_head, 1, "outn")):
        column = OUTPUT_COLUMN * side
        drawing.rect(METAL[1], x - 0.15, out_y, x + 0.15, y)
        drawing.via(x, out_y, 1, 2, columns=1, rows=1)
        drawing.rect(METAL[2], min(x, column), out_y - 0.15, max(x, column), out_y + 0.15)
        drawing.via(column, out_y, 2, 5)
        drawing.rect(METAL[5], column - 0.5, plate_top - 0.5, column + 0.5, out_y)
        drawing.pin(name, 5, column - 0.5, bottom, column + 0.5, bottom + PIN_LENGTH)

    # SUBSTRATE RAIL
    rail_width = 37.6
    drawing.place("ptap1", -rail_width / 2, rail_top - 1.0, w=f"{rail_width}u", l="1u")
    rail(drawing, "vss", 1, -edge, edge, rail_top - 0.97, rail_top - 0.03)

    # NMOS ROW
    tail_width = active_size(drawing, "nmos", **TAIL)[0]
    pair_width = active_size(drawing, "nmos", **PAIR)[0]
    pair_left = tail_width / 2 + PAIR_GAP
    tail_strips, tail_fingers = place_mos(drawing, "nmos", -tail_width / 2, NMOS_TOP, **TAIL)
    sense_strips, sense_fingers = place_mos(drawing, "nmos", pair_left, NMOS_TOP, **PAIR)
    ref_strips, ref_fingers = place_mos(drawing, "nmos", -pair_left - pair_width, NMOS_TOP, mirror=True, **PAIR)

    # PMOS ROW
    load_width = active_size(drawing, "pmos", **LOAD)[0]
    diode_strips, diode_fingers = place_mos(drawing, "pmos", LOAD_GAP / 2, PMOS_TOP, mirror=True, **LOAD)
    dref_strips, dref_fingers = place_mos(drawing, "pmos", -LOAD_GAP / 2 - load_width, PMOS_TOP, **LOAD)

    # TAIL NODE
    tail_y = NMOS_TOP - 2.0
    for strip in sense_strips[0::2] + ref_strips[0::2] + tail_strips[1::2]:
        drawing.via((strip[0] + strip[2]) / 2, tail_y, 1, 2, columns=1, rows=2)
    drawing.rect(METAL[2], ref_strips[0][0], tail_y - 0.35, sense_strips[-1][2], tail_y + 0.35)
    extend(drawing, tail_strips[0::2], rail_top - 0.5)

    # PAIR GATES
    x, y = middle(gate_bar(drawing, sense_fingers, 1))
    drawing.via(x, y, 1, 3, columns=2, rows=1)
    drawing.rect(METAL[2], x - 0.35, y - 0.15, x + 0.35, y + 0.15)  # one row of vias leaves Metal2 under its least area
    drawing.rect(METAL[3], x - 0.15, y, x + 0.15, cm_y)

    x, y = middle(gate_bar(drawing, ref_fingers, 1))
    drawing.via(x, y, 1, 3, columns=2, rows=1)
    drawing.rect(METAL[2], x - 0.35, y - 0.15, x + 0.35, y + 0.15)
    drawing.rect(METAL[3], x - 0.15, bottom, x + 0.15, y)
    drawing.pin("vocm", 3, x - 0.15, bottom, x + 0.15, bottom + PIN_LENGTH)

    # TAIL GATE
    x, y = middle(gate_bar(drawing, tail_fingers, -1))
    drawing.via(x, y, 1, 2, columns=1, rows=1)
    drawing.rect(METAL[2], x - 0.15, bottom, x + 0.15, y)
    drawing.pin("nbias", 2, x - 0.15, bottom, x + 0.15, bottom + PIN_LENGTH)

    # DIODE LOADS
    # The drains sit next to the centre line on both sides, so the mirrored load takes the even strips.
    diode_drains = diode_strips[0::2] + sense_strips[1::2]
    dref_drains = dref_strips[1::2] + ref_strips[1::2]
    diode_bar = microns(gate_bar(drawing, diode_fingers, 1, diode_drains))
    gate_bar(drawing, dref_fingers, 1, dref_drains)
    y = (diode_bar[1] + diode_bar[3]) / 2
    extend(drawing, diode_drains + dref_drains, y)

    x = (diode_bar[0] + diode_bar[2]) / 2
    drawing.via(x, y, 1, 2, columns=1, rows=1)
    drawing.rect(METAL[2], x - 0.15, bottom, x + 0.15, y)
    drawing.pin("cmfb", 2, x - 0.15, bottom, x + 0.15, bottom + PIN_LENGTH)

    # WELL AND WELL TIE
    tie_top = PMOS_TOP - 5.0
    tie_width = 18.0
    drawing.place("ntap1", -tie_width / 2, tie_top - 1.0, w=f"{tie_width}u", l="1u")
    drawing.rect(NWELL, -tie_width / 2 - 0.24, tie_top - 1.24, tie_width / 2 + 0.24, PMOS_TOP + 0.31)
    extend(drawing, diode_strips[1::2] + dref_strips[0::2], tie_top - 0.5)
    rail(drawing, "vdd", 1, -edge, edge, tie_top - 0.97, tie_top - 0.03)


if __name__ == "__main__":
    build("vitsa_cmfb", draw_cmfb, sys.argv[1])
