import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
for path in (KIT + "/pycell4klayout-api/source/python", KIT):
    if path not in sys.path:
        sys.path.insert(0, path)

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import cut_origins  # noqa: E402

# LAYERS
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}  # cut n joins metal n and n + 1
TEXT = 25

# TAIL ARRAY
# Nine rows of eleven dual-finger units (source, drain, source), a dummy at each end of a row.
# Pairs of cells symmetric about the centre cell are dealt from the centre outward, each to the
# group furthest behind its share of the pairs dealt so far, and the centre cell goes to b0.
# Every group then has its centroid at the centre and about the array's mean distance from it.
GROUPS = [("ref", 1), ("offset", 2), ("b0", 2), ("b1", 5), ("b2", 10), ("b3", 20)]  # pairs of units
GATE = {"ref": "ibias", "offset": "ibias", "b0": "g0", "b1": "g1", "b2": "g2", "b3": "g3"}
DRAIN = {"ref": "ibias"}
SIDE = 9
PITCH_X = 4.0
PITCH_Y = 6.0
TRACK = {"t": (0.25, 0.75), "ibias": (1.0, 1.3), "g0": (1.55, 1.85), "g1": (2.1, 2.4),
         "g2": (2.65, 2.95), "g3": (3.2, 3.5)}  # Metal2 over each row, in the row's own y
GATE_BUS = {"ibias": -1.0, "g0": -1.7, "g1": -2.4, "g2": -3.1, "g3": -3.8}  # Metal3, down the left side
TAIL_RISER = [7.53, 15.53, 27.53, 35.53]  # Metal3 from the t tracks to the t bus

# SWITCHES
SLICE_X = 1.5
SLICE_PITCH = 4.6
SLICE_Y = -9.0
SWITCH_LINE = {"ibias": -1.85, "g0": -2.45, "g1": -3.05, "g2": -3.65, "g3": -4.25}  # Metal2 centres
VDD_X = 0.0
IBIAS_X = 21.5

# OUTLINE
RING = (-7.0, -24.0, 46.5, 55.0)  # gnd ring, outer edges
RING_WIDTH = 2.0
TOP = 55.5
TAIL_CAP = (-5.8, 0.6)  # 51.6 um square, 4 pF
REFERENCE_CAP = (24.0, -21.2)  # 20 um square


class Sheet:
    """A cell and the shapes drawn into it, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))

    def text(self, metal, name, x, y):
        layer = self.layout.layer(METAL[metal][0], TEXT)
        self.cell.shapes(layer).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))

    def place(self, cell, x, y):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))

    def device(self, name, x, y, **parameters):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        self.place(cell, x, y)
        return cell

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        for x, y in cut_origins(x1, y1, x2, y2, size, pitch):
            self.rect(layer, x, y, x + size, y + size)

    def via(self, low, x, y, pads=True):
        """One cut between metal low and low + 1 at (x, y), with square pads."""
        self.rect(CUT[low], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if pads:
            for metal in (low, low + 1):
                self.rect(METAL[metal], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x1, y1, x2, y2, low, high):
        """Plates on metals low to high, joined by arrays of cuts."""
        for metal in range(low, high + 1):
            self.rect(METAL[metal], x1, y1, x2, y2)
        for cut in range(low, high):
            self.cuts(CUT[cut], x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.19, 0.48)


def assignment():
    """{(row, column): group} over the 9 x 9 active cells."""
    centre = SIDE // 2
    cells = {(centre, centre): "b0"}
    pairs = sorted(((row, column) for row in range(SIDE) for column in range(SIDE)
                    if (row, column) < (SIDE - 1 - row, SIDE - 1 - column)),
                   key=lambda cell: ((cell[0] - centre) ** 2 + (cell[1] - centre) ** 2, cell))
    total = sum(share for _, share in GROUPS)
    dealt = {group: 0 for group, _ in GROUPS}
    for index, (row, column) in enumerate(pairs):
        group = max(GROUPS, key=lambda item: (item[1] * (index + 1) / total - dealt[item[0]], item[1]))[0]
        dealt[group] += 1
        cells[row, column] = cells[SIDE - 1 - row, SIDE - 1 - column] = group
    return cells


def unit(layout):
    """A 2 x 4 um / 1 um unit: the gates joined over the top, the sources widened and run down to the tap rail."""
    sheet = Sheet(layout, "ncap_dac_unit")
    sheet.device("nmos", 0, 0, w="8u", l="1u", ng=2)
    sheet.rect(POLY, 0.34, 4.10, 2.72, 4.54)
    for x in (0.84, 1.53, 2.22):
        sheet.rect(CONT, x - 0.08, 4.24, x + 0.08, 4.40)
    sheet.rect(METAL[1], 0.34, 4.19, 2.72, 4.45)
    sheet.rect(METAL[1], 0.0, -0.5, 0.30, 4.0)
    sheet.rect(METAL[1], 2.76, -0.5, 3.06, 4.0)
    sheet.rect(METAL[1], 1.38, 0.0, 1.68, 4.0)
    return sheet.cell


def dummy(layout, unit_cell):
    sheet = Sheet(layout, "ncap_dac_dummy")
    sheet.place(unit_cell, 0, 0)
    sheet.rect(METAL[1], 0.0, 3.9, 0.5, 4.45)
    sheet.rect(METAL[1], 1.38, -0.5, 1.68, 0.0)
    return sheet.cell


def inverter_switches(layout):
    """One bit: the inverter, the switch from ibias to the gate line and the one from the gate line to gnd."""
    sheet = Sheet(layout, "ncap_dac_switch")
    sheet.device("nmos", 0, 0.7, w="0.3u", l="0.13u", ng=1)  # inverter
    sheet.device("nmos", 1.4, 0, w="1u", l="0.13u", ng=1)  # gate line to gnd
    sheet.device("nmos", 2.8, 0, w="1u", l="0.13u", ng=1)  # ibias to gate line
    sheet.device("pmos", 0, 1.9, w="0.6u", l="0.13u", ng=1)

    # inverter gate, contacted at the left
    sheet.rect(POLY, 0.34, 1.18, 0.47, 1.72)
    sheet.rect(POLY, -0.55, 1.23, 0.47, 1.53)
    sheet.rect(CONT, -0.38, 1.30, -0.22, 1.46)
    sheet.rect(METAL[1], -0.46, 1.22, -0.14, 1.54)

    # switch gates
    for x in (1.805, 3.205):
        sheet.rect(POLY, x - 0.15, 1.18, x + 0.15, 1.53)
        sheet.rect(CONT, x - 0.08, 1.30, x + 0.08, 1.46)
        sheet.rect(METAL[1], x - 0.16, 1.22, x + 0.16, 1.54)

    # inverted input
    sheet.rect(METAL[1], 0.58, 1.0, 0.74, 1.9)
    sheet.rect(METAL[1], 0.58, 1.22, 1.965, 1.54)

    # input
    sheet.via(1, -0.30, 1.38, pads=False)
    sheet.via(1, 3.205, 1.38, pads=False)
    sheet.rect(METAL[2], -0.45, 1.23, 3.355, 1.53)
    sheet.via(2, 1.0, 1.38)

    # gate line node
    sheet.rect(METAL[1], 1.98, -0.55, 2.14, 0.0)
    sheet.rect(METAL[1], 2.87, -0.55, 3.03, 0.0)
    sheet.rect(METAL[1], 1.98, -0.55, 3.03, -0.25)
    sheet.via(1, 2.5, -0.40, pads=False)
    sheet.rect(METAL[2], 2.3, -0.6, 2.7, -0.2)
    sheet.via(2, 2.5, -0.40)

    # ibias
    sheet.rect(METAL[1], 3.38, -0.6, 3.54, 0.0)
    sheet.rect(METAL[1], 3.31, -0.6, 3.61, -0.3)
    sheet.via(1, 3.46, -0.45, pads=False)
    sheet.via(2, 3.46, -0.45)
    sheet.rect(METAL[2], 3.26, -0.65, 3.66, -0.25)

    # gnd and vdd
    sheet.rect(METAL[1], 0.07, -1.0, 0.23, 0.7)
    sheet.rect(METAL[1], 1.47, -1.0, 1.63, 0.0)
    sheet.rect(METAL[1], 0.07, 2.5, 0.23, 3.1)
    return sheet.cell


def ring(sheet):
    """The gnd ring: a substrate tie under Metal1 and Metal2."""
    left, bottom, right, top = RING
    width = RING_WIDTH
    sides = [(left, bottom, right, bottom + width), (left, top - width, right, top),
             (left, bottom, left + width, top), (right - width, bottom, right, top)]
    for x1, y1, x2, y2 in sides:
        sheet.rect(METAL[1], x1, y1, x2, y2)
        sheet.rect(METAL[2], x1, y1, x2, y2)
    for x1, y1, x2, y2 in sides[:2] + [(x1, bottom + width, x2, top - width) for x1, _, x2, _ in sides[2:]]:
        sheet.cuts(CUT[1], x1 + 0.15, y1 + 0.15, x2 - 0.15, y2 - 0.15, 0.19, 0.48)
    inset = (width - 1.0) / 2
    length = right - left - 2 * inset
    height = top - bottom - 2 * width - 2 * inset
    sheet.device("ptap1", left + inset, bottom + inset, w=f"{length:.2f}u", l="1u")
    sheet.device("ptap1", left + inset, top - width + inset, w=f"{length:.2f}u", l="1u")
    sheet.device("ptap1", left + inset, bottom + width + inset, w="1u", l=f"{height:.2f}u")
    sheet.device("ptap1", right - width + inset, bottom + width + inset, w="1u", l=f"{height:.2f}u")


def rail(sheet, y):
    """A tap rail under a row, Metal1 and Metal2 from ring to ring."""
    inner_left, inner_right = RING[0] + RING_WIDTH, RING[2] - RING_WIDTH
    for metal in (1, 2):
        sheet.rect(METAL[metal], inner_left, y - 1.0, inner_right, y - 0.4)
    sheet.cuts(CUT[1], inner_left + 0.2, y - 0.9, inner_right - 0.2, y - 0.5, 0.19, 0.48)
    length = inner_right - inner_left - 1.0
    sheet.device("ptap1", inner_left + 0.5, y - 0.95, w=f"{length:.2f}u", l="0.55u")


def draw(layout):
    top = Sheet(layout, "ncap_dac")
    unit_cell = unit(layout)
    dummy_cell = dummy(layout, unit_cell)
    switch_cell = inverter_switches(layout)
    cells = assignment()
    columns = SIDE + 2
    track_left, track_right = min(GATE_BUS.values()) - 0.3, (columns - 1) * PITCH_X + 3.06 + 0.3

    # ARRAY
    for row in range(SIDE):
        y = row * PITCH_Y
        rail(top, y)
        for column in range(columns):
            x = column * PITCH_X
            if column in (0, columns - 1):
                top.place(dummy_cell, x, y)
                continue
            group = cells[row, column - 1]
            gate = TRACK[GATE[group]]
            drain = TRACK[DRAIN.get(group, "t")]
            top.place(unit_cell, x, y)
            top.rect(METAL[1], x + 0.65, y + gate[0] - 0.05, x + 0.95, y + 4.45)
            top.via(1, x + 0.8, y + sum(gate) / 2, pads=False)
            top.via(1, x + 1.53, y + sum(drain) / 2, pads=False)
        for net, (low, high) in TRACK.items():
            top.rect(METAL[2], track_left, y + low, track_right, y + high)
            if net in GATE_BUS:
                top.via(2, GATE_BUS[net], y + (low + high) / 2, pads=False)
        for x in TAIL_RISER:
            for dx in (-0.25, 0.25):
                top.via(2, x + dx, y + 0.5, pads=False)

    # GATE LINES
    for net, x in GATE_BUS.items():
        line = SWITCH_LINE[net]
        top.rect(METAL[3], x - 0.2, line - 0.2, x + 0.2, (SIDE - 1) * PITCH_Y + TRACK[net][1])
        top.via(2, x, line, pads=False)
    for net, y in SWITCH_LINE.items():
        right = IBIAS_X + 0.5 if net == "ibias" else SLICE_X + 3 * SLICE_PITCH + 3.76
        top.rect(METAL[2], track_left, y - 0.15, right, y + 0.15)

    # SWITCHES
    for bit in range(4):
        x = SLICE_X + bit * SLICE_PITCH
        top.place(switch_cell, x, SLICE_Y)
        line = SWITCH_LINE[f"g{bit}"]
        top.rect(METAL[3], x + 2.3, SLICE_Y - 0.6, x + 2.7, line + 0.2)
        top.via(2, x + 2.5, line, pads=False)
        top.rect(METAL[3], x + 3.26, SLICE_Y - 0.65, x + 3.66, SWITCH_LINE["ibias"] + 0.2)
        top.via(2, x + 3.46, SWITCH_LINE["ibias"], pads=False)
        top.rect(METAL[3], x + 0.7, RING[1], x + 1.3, SLICE_Y + 1.58)
        top.text(3, f"d{bit}", x + 1.0, RING[1] + 0.3)
    switches_right = SLICE_X + 3 * SLICE_PITCH + 4.0
    top.rect(NWELL, VDD_X - 0.84, SLICE_Y + 1.59, switches_right, SLICE_Y + 4.4)
    top.device("ntap1", VDD_X - 0.6, SLICE_Y + 2.95, w=f"{switches_right - 0.24 - VDD_X + 0.6:.2f}u", l="1u")
    top.rect(METAL[1], VDD_X - 0.6, SLICE_Y + 2.98, switches_right - 0.24, SLICE_Y + 3.92)
    top.via(1, VDD_X, SLICE_Y + 3.45, pads=False)
    top.via(2, VDD_X, SLICE_Y + 3.45)
    top.rect(METAL[3], VDD_X - 0.3, RING[1], VDD_X + 0.3, SLICE_Y + 3.65)
    top.text(3, "vdd", VDD_X, RING[1] + 0.3)
    inner_left = RING[0] + RING_WIDTH
    top.rect(METAL[1], inner_left, SLICE_Y - 1.3, switches_right, SLICE_Y - 0.8)
    top.device("ptap1", VDD_X - 0.6, SLICE_Y - 1.3, w=f"{switches_right - VDD_X:.2f}u", l="0.5u")

    # IBIAS PORT AND REFERENCE CAPACITOR
    ibias_line = SWITCH_LINE["ibias"]
    top.rect(METAL[3], IBIAS_X - 0.5, RING[1], IBIAS_X + 0.5, ibias_line + 0.2)
    top.via(2, IBIAS_X, ibias_line, pads=False)
    top.text(3, "ibias", IBIAS_X, RING[1] + 0.3)
    cap_x, cap_y = REFERENCE_CAP
    top.device("cmim", cap_x, cap_y, w="20u", l="20u")
    top.stack(IBIAS_X - 0.5, -4.6, IBIAS_X + 1.3, -2.6, 3, 5)
    top.cuts(CUT[5], IBIAS_X - 0.4, -4.5, IBIAS_X + 1.2, -2.7, 0.42, 0.84)
    top.rect(METAL[6], IBIAS_X - 0.8, -4.7, cap_x + 2.0, -2.5)

    # TAIL CAPACITOR AND T PORT
    tail_x, tail_y = TAIL_CAP
    top.device("cmim", tail_x, tail_y, w="51.6u", l="51.6u")
    centre = ((columns - 1) * PITCH_X + 3.06) / 2
    bus_y = (tail_y + 51.6 + 1.2, RING[3])  # Metal5 keeps 0.6 um from the plate
    for x in TAIL_RISER:
        top.rect(METAL[3], x - 0.5, 0.25, x + 0.5, bus_y[1])
    top.stack(TAIL_RISER[0] - 0.5, bus_y[0], TAIL_RISER[-1] + 0.5, bus_y[1], 3, 5)
    top.cuts(CUT[5], centre - 9.5, bus_y[0] + 0.6, centre + 9.5, bus_y[1] - 0.1, 0.42, 0.84)
    top.rect(METAL[6], centre - 10.0, tail_y + 48.0, centre + 10.0, TOP)
    top.text(6, "t", centre, TOP - 0.5)

    # GND
    ring(top)
    left, bottom, right, _ = RING
    top.rect(METAL[5], right - RING_WIDTH, tail_y - 0.6, right, tail_y + 52.2)
    top.rect(METAL[5], right - RING_WIDTH, cap_y - 0.6, right, cap_y + 20.6)
    top.rect(METAL[5], left + 0.6, tail_y - 0.6, left + RING_WIDTH, tail_y + 52.2)
    top.stack(right - RING_WIDTH + 0.2, tail_y + 1.0, right - 0.2, tail_y + 50.6, 2, 5)
    top.stack(right - RING_WIDTH + 0.2, cap_y + 1.0, right - 0.2, cap_y + 19.0, 2, 5)
    top.stack(left + 0.8, tail_y + 1.0, left + RING_WIDTH - 0.2, tail_y + 50.6, 2, 5)
    top.text(2, "gnd", right - RING_WIDTH / 2, bottom + RING_WIDTH / 2)

    # ORIGIN AT THE LOWER LEFT CORNER
    top.cell.transform(pya.DTrans(pya.DVector(-left, -bottom)))
    return top.cell

