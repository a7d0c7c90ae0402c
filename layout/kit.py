"""SG13G2 PCells and drawing helpers for the block layout scripts."""

import math
import os
import sys
from pathlib import Path

if "PDK_ROOT" not in os.environ:
    sys.exit("layout: PDK_ROOT is not set, so the kit's PCells cannot be found")
KIT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
if not KIT_PYTHON.is_dir():
    sys.exit(f"layout: no ihp-sg13g2 KLayout library under {KIT_PYTHON}")
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}

# cut size, and cut spacing in large arrays
CUTS = {
    "Cont": (0.16, 0.20),
    "Via1": (0.19, 0.29),
    "Via2": (0.19, 0.29),
    "Via3": (0.19, 0.29),
    "Via4": (0.19, 0.29),
}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Block:
    """One top cell, with kit PCells placed as static copies and plain shapes drawn in microns."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self._pcells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def pcell(self, kind, **params):
        """A static copy of one kit PCell; give sizes as strings with units, such as '10u'."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self._pcells:
            library = db.Library.library_by_name("SG13_dev")
            declaration = library.layout().pcell_declaration(kind)
            known = {parameter.name for parameter in declaration.get_parameters()}
            unknown = set(params) - known
            if unknown:
                raise ValueError(f"{kind} has no parameter {sorted(unknown)}")
            variant = self.layout.create_cell(kind, "SG13_dev", params)
            index = self.layout.convert_cell_to_static(variant.cell_index())
            self.layout.delete_cell(variant.cell_index())
            self._pcells[key] = self.layout.cell(index)
        return self._pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(round(x * 1000), round(y * 1000)))))

    def shapes(self, cell, layer):
        """Boxes of one layer of a placed cell, in microns, in the cell's own frame."""
        return [(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                for box in (shape.bbox() for shape in cell.each_shape(self.layer(layer)) if shape.is_box())]

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        box = db.Box(round(snap(x1) * 1000), round(snap(y1) * 1000), round(snap(x2) * 1000), round(snap(y2) * 1000))
        if box.empty() or box.width() == 0 or box.height() == 0:
            raise ValueError(f"empty {layer} box at {x1}, {y1}")
        self.top.shapes(self.layer(layer)).insert(box)

    def cuts(self, layer, x1, y1, x2, y2, spacing=None):
        """As many cuts as fit inside the box, centred in it; returns how many."""
        size, array_spacing = CUTS[layer]
        spacing = spacing or array_spacing
        columns = max(int(math.floor((x2 - x1 + spacing) / (size + spacing) + 1e-9)), 0)
        rows = max(int(math.floor((y2 - y1 + spacing) / (size + spacing) + 1e-9)), 0)
        if not columns or not rows:
            raise ValueError(f"no room for a {layer} cut in {x1}, {y1}, {x2}, {y2}")
        left = snap(x1 + (x2 - x1 - columns * size - (columns - 1) * spacing) / 2)
        bottom = snap(y1 + (y2 - y1 - rows * size - (rows - 1) * spacing) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + spacing)
                y = bottom + row * (size + spacing)
                self.rect(layer, x, y, x + size, y + size)
        return columns * rows

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.top.shapes(index).insert(db.Text(text, db.Trans(db.Point(round(x * 1000), round(y * 1000)))))

    def erase_texts(self, cell):
        """Remove every text of a placed PCell (the taps' texts split nets in the kit's LVS)."""
        for index in self.layout.layer_indexes():
            texts = [shape for shape in cell.each_shape(index) if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)

    def merged_area(self, layer):
        region = db.Region(self.top.begin_shapes_rec(self.layer(layer))).merged()
        return region.area() / 1e6, region.perimeter() / 1e3

    def bbox(self):
        box = self.top.bbox()
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
