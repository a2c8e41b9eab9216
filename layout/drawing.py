"""Placing the kit's PCells and drawing wires in one cell, for the layout scripts of both drawn blocks."""
import os
import sys

import pya

LAYERS = {"pSD": 14, "M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126,
          "V1": 19, "V2": 29, "V3": 49, "V4": 66, "TV1": 125}
STACK = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5", "TM1": "TopMetal1"}
TEXT = 25
MIRROR = pya.DTrans(pya.DTrans.M90)
FLIP = pya.DTrans(pya.DTrans.M0)


def cut_origins(x1, y1, x2, y2, size, pitch):
    """Lower-left corners of an array of square cuts, centred in the box."""
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = round(((x1 + x2) - (columns - 1) * pitch - size) / 2, 3)
    bottom = round(((y1 + y2) - (rows - 1) * pitch - size) / 2, 3)
    return [(left + column * pitch, bottom + row * pitch) for column in range(columns) for row in range(rows)]


class Drawing:
    """One cell; mirror=True draws the mirror image about the cell's vertical axis."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def pcell(self, name, x, y, mirror=False, flip=False, **params):
        values = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
        device = self.layout.create_cell(name, "SG13_dev", values)
        place = pya.DTrans(pya.DVector(x, y))
        if flip:
            place = place * FLIP
        if mirror:
            place = MIRROR * place
        self.cell.insert(pya.DCellInstArray(device.cell_index(), place))

    def rect(self, layer, x1, y1, x2, y2, mirror=False):
        if mirror:
            x1, x2 = -x2, -x1
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(LAYERS[layer], 0)).insert(box)

    def via(self, bottom, top, x, y, columns=2, rows=2, mirror=False, top_columns=1, top_rows=1):
        self.pcell("via_stack", -x if mirror else x, y, b_layer=STACK[bottom], t_layer=STACK[top],
                   vn_columns=columns, vn_rows=rows, vt1_columns=top_columns, vt1_rows=top_rows)

    def cuts(self, layer, x1, y1, x2, y2, size, pitch, mirror=False):
        for x, y in cut_origins(x1, y1, x2, y2, size, pitch):
            self.rect(layer, x, y, x + size, y + size, mirror)

    def label(self, text, layer, x, y):
        self.cell.shapes(self.layout.layer(LAYERS[layer], TEXT)).insert(pya.DText(text, x, y))


def write(draw, name, argv=None):
    """Draws the cell with draw(layout) and writes it to argv[1], or to build/gds/NAME.gds."""
    argv = sys.argv if argv is None else argv
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    draw(layout)
    out = argv[1] if len(argv) > 1 else os.path.join("build", "gds", f"{name}.gds")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
