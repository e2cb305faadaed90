import os
import shutil
import sys
import tempfile

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes a module to a fixed name in the temporary folder while it loads and
# then removes it, so two layout scripts that start together (the planted faults are built in
# parallel) break each other. Each script loads it in a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="vitsa-pycells-")
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
shutil.rmtree(tempfile.tempdir, ignore_errors=True)
tempfile.tempdir = None

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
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

    def pin(self, name, level, x1, y1, x2, y2):
        """A port at the cell's edge: metal, a pin shape over it and the label at its centre."""
        self.rect(METAL[level], x1, y1, x2, y2)
        self.rect(PIN[level], x1, y1, x2, y2)
        self.label(name, level, (x1 + x2) / 2, (y1 + y2) / 2)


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


def build(name, draw, path):
    """Draw one cell into a new layout and write it to path."""
    layout = new_layout()
    drawing = Drawing(layout, name)
    draw(drawing)
    write(layout, drawing.cell, path)


# MOS PCELL GEOMETRY (um)
GATE_OFFSET = 0.34  # first gate edge from the diffusion edge
GATE_SPACE = 0.38  # contact column and its clearances between two gates
COLUMN_OFFSET = 0.15  # contact column centre from the diffusion edge
BAR_OFFSET = 0.52  # gate bar centre from the diffusion edge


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

    def pin(self, name, level, x1, y1, x2, y2):
        left, right = sorted((self.sign * x1, self.sign * x2))
        self.drawing.pin(name, level, left, y1, right, y2)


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


def short_gate(side, *args, **keys):
    """A Transistor of 0.13 um gates, its poly bar widened round the gate contacts."""
    device = Transistor(side, *args, **keys)
    side.rect(GATPOLY, device.gates[0] - 0.15, device.bar - 0.18, device.gates[-1] + 0.15, device.bar + 0.18)
    return device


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


def rail(drawing, name, level, x0, x1, y0, y1, length=1.0):
    """A supply line across the cell with a pin at each end."""
    drawing.rect(METAL[level], x0, y0, x1, y1)
    drawing.pin(name, level, x0, y0, x0 + length, y1)
    drawing.pin(name, level, x1 - length, y0, x1, y1)


# PLACEMENT BY THE ACTIVE AREA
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
