"""Layout of the VITSA core: vitsa_ota and vitsa_cmfb as two leaf cells on the kit's PCells."""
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
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(path, options)


def main(folder="build/gds", *names):
    import importlib  # the two cells' parts are folded in here before landing
    cells = {"vitsa_ota": ("ota_cell", "draw_ota"), "vitsa_cmfb": ("cmfb_cell", "draw_cmfb")}
    for name in names or cells:
        module, function = cells[name]
        layout = new_layout()
        drawing = Drawing(layout, name)
        getattr(importlib.import_module(module), function)(drawing)
        write(layout, drawing.cell, os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    main(*sys.argv[1:])
