import klayout.db as db

# Layer numbers are typed again here rather than imported from layout/rules.py, so that a
# wrong number in the script fails the tests.
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

PITCH = 200.0  # between test structures, far beyond every rule


def um(value):
    return round(value * 1000)


def rectangle(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def write(path, draw, cell_name="ncap_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    draw(layout, cell)
    layout.write(str(path))
    return path


def tie_cell(path, distances, well=False):
    """One 2 um N+ square per distance, its far edge that far from a 2 um substrate tie."""
    def draw(layout, cell):
        for i, distance in enumerate(distances):
            y = i * PITCH
            rectangle(cell, layout, ACTIV, 0, y, 2, y + 2)
            rectangle(cell, layout, PSD, -0.5, y - 0.5, 2.5, y + 2.5)
            rectangle(cell, layout, ACTIV, 2 + distance - 2, y, 2 + distance, y + 2)
        if well:
            x = PITCH / 2
            rectangle(cell, layout, NWELL, x - 3, -3, x + 5, 5)
            rectangle(cell, layout, ACTIV, x, 0, x + 2, 2)
    return write(path, draw)


def line_cell(path, layer, lines, neighbour=0.2):
    """A wide line of each (width, space, run), with a neighbour that runs beside it for run."""
    def draw(layout, cell):
        for i, (width, space, run) in enumerate(lines):
            y = i * PITCH
            rectangle(cell, layout, METALS[layer], 0, y - 1, width, y + run + 1)
            rectangle(cell, layout, METALS[layer], width + space, y, width + space + neighbour, y + run)
    return write(path, draw)


def empty_cell(path):
    return write(path, lambda layout, cell: None)
