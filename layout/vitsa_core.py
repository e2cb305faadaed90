import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
METAL_NAME = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
NWELL = (31, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

UM = 1000  # database units per um


class Drawing:
    """One cell under construction, with the kit's PCells placed into it."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")

    def pcell(self, kind, **params):
        declaration = self.library.layout().pcell_declaration(kind)
        return self.layout.add_pcell_variant(self.library, declaration.id(), params)

    def place(self, kind, x, y, rotation=0, mirror=False, **params):
        """Place a PCell with its origin at (x, y) um; returns the placed bounding box in dbu."""
        index = self.pcell(kind, **params)
        transform = db.Trans(rotation, mirror, round(x * UM), round(y * UM))
        instance = self.cell.insert(db.CellInstArray(index, transform))
        return instance.bbox()

    def shapes_of(self, box, layer):
        """Shapes of one layer inside a placed box, flattened, as a Region."""
        region = db.Region(self.cell.begin_shapes_rec_touching(self.layout.layer(*layer), box))
        return region & db.Region(box)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def via(self, x, y, bottom, top, columns=2, rows=2):
        """A via stack from metal level bottom to top (6 is TopMetal1), centred at (x, y) um."""
        params = dict(b_layer=METAL_NAME[bottom], t_layer=METAL_NAME[top],
                      vn_columns=columns, vn_rows=rows)
        index = self.pcell("via_stack", **params)
        centre = self.layout.cell(index).bbox().center()
        transform = db.Trans(round(x * UM) - centre.x, round(y * UM) - centre.y)
        self.cell.insert(db.CellInstArray(index, transform))

    def label(self, name, level, x, y):
        """A port label on metal, placed on drawn metal of that level at (x, y) um."""
        text = db.Text(name, db.Trans(round(x * UM), round(y * UM)))
        self.cell.shapes(self.layout.layer(*LABEL[level])).insert(text)


def new_layout():
    layout = db.Layout()
    layout.dbu = 1.0 / UM
    layout.technology_name = "sg13g2"
    return layout


def write(layout, cell, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(path, options)


# VITSA_OTA
# MOS PCELL GEOMETRY (um)
GATE_OFFSET = 0.34  # first gate edge from the diffusion edge
GATE_SPACE = 0.38  # contact column and its clearances between two gates
COLUMN_OFFSET = 0.15  # contact column centre from the diffusion edge
BAR_OFFSET = 0.52  # gate bar centre from the diffusion edge

# FLOORPLAN (um, centre line at x = 0)
RAIL_T0, ROW_A, ROW_B, ROW_C, RAIL_T2 = 0.0, 2.0, 9.6, 16.6, 25.2
RAIL_N0, ROW_D, ROW_E, RAIL_N1, ROW_F, RAIL_N2 = 27.5, 29.5, 40.5, 49.5, 52.0, 57.0
RESISTOR_Z, CAPACITOR = 60.0, 66.0
FOLD, INPUT, FIRST_STAGE, OUTPUT, CASCODE_BIAS = 9.2, 10.0, 12.5, 19.0, 22.9  # trunks of the right half
CASCODE_GATE, CMFB, PBIAS = 11.6, 30.0, 33.0  # gate bar taps of the right half
PAIR_UNITS, DUMMY = (0.25, 3.69), 7.13
BIAS_RESISTOR = 51.5


def um(value):
    return f"{value:g}u"


def snap(value):
    return round(value / 0.005) * 0.005


class Side:
    """Coordinates of one half, the left half being the mirror image of the right."""

    def __init__(self, drawing, sign):
        self.drawing = drawing
        self.sign = sign

    def place(self, kind, x, y, **params):
        if self.sign > 0:
            return self.drawing.place(kind, x, y, **params)
        return self.drawing.place(kind, -x, y, rotation=2, mirror=True, **params)

    def rect(self, layer, x1, y1, x2, y2):
        left, right = sorted((self.sign * x1, self.sign * x2))
        return self.drawing.rect(layer, left, y1, right, y2)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        self.drawing.via(self.sign * x, y, bottom, top, columns, rows)

        # Pad the middle levels, because a single via leaves them under the minimum metal area
        for level in range(bottom + 1, top):
            self.rect(METAL[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, name, level, x, y):
        self.drawing.label(name, level, self.sign * x, y)


class Transistor:
    """A kit MOS PCell with its gates joined by a poly bar above or below the diffusion."""

    def __init__(self, side, kind, x, y, width, length, fingers, bar="top"):
        side.place(kind, x, y, w=um(width), l=um(length), ng=str(fingers))
        pitch = length + GATE_SPACE
        self.side = side
        self.bottom = y
        self.top = y + width / fingers
        self.columns = [x + COLUMN_OFFSET + k * pitch for k in range(fingers + 1)]
        self.gates = [x + GATE_OFFSET + length / 2 + k * pitch for k in range(fingers)]
        self.sources = self.columns[0::2]
        self.drains = self.columns[1::2]

        # Gate bar
        if bar == "top":
            self.bar = self.top + BAR_OFFSET
            poly = (self.top + 0.18, self.top + 0.70)
        else:
            self.bar = y - BAR_OFFSET
            poly = (y - 0.70, y - 0.18)
        side.rect(GATPOLY, self.gates[0] - length / 2, poly[0], self.gates[-1] + length / 2, poly[1])
        for gate in self.gates:
            side.rect(CONT, gate - 0.08, self.bar - 0.08, gate + 0.08, self.bar + 0.08)
        self.bar_metal(self.gates[0], self.gates[-1])

    def bar_metal(self, start, end):
        left, right = sorted((start, end))
        self.side.rect(METAL[1], left - 0.13, self.bar - 0.13, right + 0.13, self.bar + 0.13)

    def strap(self, columns, y):
        """Metal1 from the contact columns out to height y."""
        edge = self.top if y > self.top else self.bottom
        for column in columns:
            self.side.rect(METAL[1], column - 0.08, min(edge, y), column + 0.08, max(edge, y))

    def diode(self):
        self.strap(self.drains, self.bar)
        self.bar_metal(self.gates[0], self.drains[-1])

    def short(self):
        self.strap(self.columns, self.bar)
        self.bar_metal(self.columns[0] + 0.05, self.columns[-1] - 0.05)


# WIRING
def bus(side, columns, y0, y1, reach=()):
    """Metal2 over the diffusion, with a via column on each given contact column."""
    rows = max(1, int((y1 - y0 + 0.12) / 0.41 + 1e-6))  # 0.19 um vias at a 0.41 um pitch
    middle = snap((y0 + y1) / 2)
    for column in columns:
        side.via(column, middle, 1, 2, rows=rows)
    ends = list(columns) + list(reach)
    side.rect(METAL[2], min(ends) - 0.15, y0, max(ends) + 0.15, y1)
    return middle


def wire(side, x, y0, y1, width=0.4, level=3):
    side.rect(METAL[level], x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def resistor(side, x, y, width, length):
    """A straight rppd; returns the centres of its lower and upper contact strips."""
    side.place("rppd", x, y, w=um(width), l=um(length))
    return y - 0.28, y + length + 0.28


def tie(drawing, kind, x0, x1, y):
    drawing.place(kind, x0, y, w=um(x1 - x0), l="1u")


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


# VITSA_CMFB
# SENSE DIVIDER
SEGMENT_LENGTH = 27.5
PITCH = 1.2
PATTERN = "ABBA" * 7  # xrsp on A, xrsn on B, a dummy at each end
CAP_SIDE = 16.5
CAP_GAP = 2.0
OUTPUT_COLUMN = 19.8

# ERROR AMPLIFIER
NMOS_TOP = -4.5
PMOS_TOP = NMOS_TOP - 6.2
PAIR_GAP = 0.8
LOAD_GAP = 1.0
TAIL = dict(w="24u", l="1u", ng="6")
PAIR = dict(w="30u", l="0.5u", ng="6")
LOAD = dict(w="36u", l="0.5u", ng="9")


def microns(box):
    return [box.left / UM, box.bottom / UM, box.right / UM, box.top / UM]


def middle(box):
    left, bottom, right, top = microns(box)
    return (left + right) / 2, (bottom + top) / 2


def pieces(drawing, placed, layer):
    merged = drawing.shapes_of(placed, layer).merged()
    return sorted((microns(polygon.bbox()) for polygon in merged.each()), key=lambda box: box[0])


def active_size(drawing, kind, **params):
    active = drawing.layout.cell(drawing.pcell(kind, **params)).bbox_per_layer(drawing.layout.layer(*ACTIV))
    return active.width() / UM, active.height() / UM


def place_mos(drawing, kind, left, top, mirror=False, **params):
    """Place a MOS PCell by the top left corner of its active area; returns its Metal1 strips and gate fingers."""
    width, height = active_size(drawing, kind, **params)
    x = left + width if mirror else left
    placed = drawing.place(kind, x, top - height, rotation=2 if mirror else 0, mirror=mirror, **params)
    return pieces(drawing, placed, METAL[1]), pieces(drawing, placed, GATPOLY)


def gate_bar(drawing, fingers, side, strips=()):
    """Join the gate fingers beyond the active area, on top (side 1) or bottom (side -1).

    The Metal1 bar also spans the strips given, which are then extended into it; returns the bar.
    """
    end = fingers[0][3] if side > 0 else fingers[0][1]
    left, right = fingers[0][0], fingers[-1][2]
    drawing.rect(GATPOLY, left, min(end, end + 0.5 * side), right, max(end, end + 0.5 * side))
    for finger in fingers:
        x = (finger[0] + finger[2]) / 2
        drawing.rect(CONT, x - 0.08, end + 0.27 * side - 0.08, x + 0.08, end + 0.27 * side + 0.08)

    left = min([left] + [strip[0] for strip in strips])
    right = max([right] + [strip[2] for strip in strips])
    return drawing.rect(METAL[1], left, min(end + 0.07 * side, end + 0.5 * side),
                        right, max(end + 0.07 * side, end + 0.5 * side))


def extend(drawing, strips, y):
    for strip in strips:
        drawing.rect(METAL[1], strip[0], min(strip[1], y), strip[2], max(strip[3], y))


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
    edge = OUTPUT_COLUMN + 0.8

    # SERIES CHAINS
    # xrsp runs left to right and xrsn right to left, so each output enters at its own end.
    a_positions = [k + 1 for k, name in enumerate(PATTERN) if name == "A"]
    b_positions = [k + 1 for k, name in enumerate(PATTERN) if name == "B"][::-1]
    outp_head, cm_left = chain(drawing, heads, a_positions)
    outn_head, cm_right = chain(drawing, heads, b_positions)

    # DUMMIES TO VSS
    for k, side in ((0, -1), (len(heads) - 1, 1)):
        x = heads[k][0][0]
        outer = x + 0.85 * side
        drawing.rect(METAL[1], min(outer, outer + 0.3 * side), rail_top - 0.1,
                     max(outer, outer + 0.3 * side), heads[k][1][1] + 0.15)
        for head in heads[k]:
            drawing.rect(METAL[1], min(x, outer), head[1] - 0.15, max(x, outer), head[1] + 0.15)

    # SENSE NODE
    for x, y in (cm_left, cm_right):
        drawing.rect(METAL[1], x - 0.15, cm_y, x + 0.15, y)
        drawing.via(x, cm_y, 1, 3)
    drawing.rect(METAL[3], cm_left[0] - 0.35, cm_y - 0.15, cm_right[0] + 0.35, cm_y + 0.15)
    drawing.via(0, cm_y, 3, 5)

    # BYPASS CAPACITORS
    cap_y = 1.0
    cap = dict(w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    drawing.place("cmim", -CAP_SIDE - CAP_GAP / 2, cap_y, **cap)
    drawing.place("cmim", CAP_SIDE + CAP_GAP / 2, cap_y, rotation=2, mirror=True, **cap)
    drawing.rect(METAL[5], -0.5, cm_y - 0.3, 0.5, cap_y + CAP_SIDE)

    # OUTPUTS
    for (x, y), side, name in ((outp_head, -1, "outp"), (outn_head, 1, "outn")):
        column = OUTPUT_COLUMN * side
        drawing.rect(METAL[1], x - 0.15, out_y, x + 0.15, y)
        drawing.via(x, out_y, 1, 2, columns=1, rows=1)
        drawing.rect(METAL[2], min(x, column), out_y - 0.15, max(x, column), out_y + 0.15)
        drawing.label(name, 2, (x + column) / 2, out_y)

        drawing.via(column, out_y, 2, 6)
        plate = (CAP_GAP / 2 + CAP_SIDE - 1.5) * side
        drawing.rect(METAL[6], min(column + 0.82 * side, plate), out_y - 0.82,
                     max(column + 0.82 * side, plate), cap_y + 2.5)

    # SUBSTRATE RAIL
    rail_width = 37.6
    drawing.place("ptap1", -rail_width / 2, rail_top - 1.0, w=f"{rail_width}u", l="1u")
    drawing.label("vss", 1, -12.0, rail_top - 0.5)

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
    drawing.via(x, y, 1, 2, columns=2, rows=1)
    drawing.rect(METAL[2], -edge, y - 0.15, x, y + 0.15)
    drawing.label("vocm", 2, -edge + 0.3, y)

    # TAIL GATE
    x, y = middle(gate_bar(drawing, tail_fingers, -1))
    bottom = PMOS_TOP - 7.0
    drawing.via(x, y, 1, 2, columns=1, rows=1)
    drawing.rect(METAL[2], x - 0.15, bottom, x + 0.15, y)
    drawing.label("nbias", 2, x, bottom + 0.3)

    # DIODE LOADS
    # The drains sit next to the centre line on both sides, so the mirrored load takes the even strips.
    diode_drains = diode_strips[0::2] + sense_strips[1::2]
    dref_drains = dref_strips[1::2] + ref_strips[1::2]
    diode_bar = microns(gate_bar(drawing, diode_fingers, 1, diode_drains))
    gate_bar(drawing, dref_fingers, 1, dref_drains)
    y = (diode_bar[1] + diode_bar[3]) / 2
    extend(drawing, diode_drains + dref_drains, y)

    exit_x = pair_left + pair_width + 0.7
    drawing.rect(METAL[1], diode_bar[2] - 0.2, y - 0.2, exit_x + 0.2, y + 0.2)
    drawing.via(exit_x, y, 1, 2, columns=1, rows=1)
    drawing.rect(METAL[2], exit_x, y - 0.15, edge, y + 0.15)
    drawing.label("cmfb", 2, edge - 0.3, y)

    # WELL AND WELL TIE
    tie_top = PMOS_TOP - 5.0
    tie_width = 18.0
    drawing.place("ntap1", -tie_width / 2, tie_top - 1.0, w=f"{tie_width}u", l="1u")
    drawing.rect(NWELL, -tie_width / 2 - 0.24, tie_top - 1.24, tie_width / 2 + 0.24, PMOS_TOP + 0.31)
    extend(drawing, diode_strips[1::2] + dref_strips[0::2], tie_top - 0.5)
    drawing.label("vdd", 1, -6.0, tie_top - 0.5)


def main(folder="build/gds", *names):
    cells = {"vitsa_ota": draw_ota, "vitsa_cmfb": draw_cmfb}
    for name in names or cells:
        layout = new_layout()
        drawing = Drawing(layout, name)
        cells[name](drawing)
        write(layout, drawing.cell, os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    main(*sys.argv[1:])
