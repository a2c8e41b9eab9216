"""Layout of lna_stage, the shunt-feedback HBT pair and its replica bias, from the kit's PCells.

Writes build/gds/lna_stage.gds.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import drawing  # noqa: E402
import ncap_dac  # noqa: E402,F401  (puts the kit's PCell library on the path and registers SG13_dev)

METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = {"M1": ("V1", 0.19, 0.48, 0.1), "M2": ("V2", 0.19, 0.48, 0.1), "M3": ("V3", 0.19, 0.48, 0.1),
        "M4": ("V4", 0.19, 0.48, 0.1), "M5": ("TV1", 0.42, 0.84, 0.45)}  # cut above, size, pitch, inset

# INPUT PAIR
# Six rows of ten unit HBTs. Each row deals its units to the two sides as ABBA ABBA AB, and every other row
# takes the complement, so the two sides share one centroid and each side's units mirror the other's.
COLUMNS = sorted(round(sign * (3.95 + 6.6 * k), 2) for sign in (-1, 1) for k in range(5))  # tie column on the axis
ROW_PITCH = 9.56  # 2 um more than the pSD boxes need, to part the p and n tracks of a channel
ROWS = 6
PATTERN = "pnnppnnppn"
TRACK = 1.64  # TopMetal1 track width
NEAR = 1.9
FAR = ROW_PITCH - NEAR  # track centres from a row's emitters
ARRAY_Y = 2.0  # the lowest row's emitters
LIFT = 14.0  # what lies above the array, raised with it
OFFSET = 0.55  # short riser offset from a unit's centre
SPREAD = 1.65  # long riser offset, a quarter of the column pitch

# TRUNKS, P SIDE
# The base trunk lies inside, so the bases reach it on TopMetal1 alone and the collectors cross it on
# Metal5 jumpers. A jumper's resistance is then in series with the load, not with the base.
BASE_TRUNK = (-38.64, -37.0)
OUT_TRUNK = (-46.0, -43.9)
JUMP = (-35.2, -32.0)  # collector track end, over its Metal5 jumper
GND_STRAP = (-36.6, -33.6)
EDGE_TIE = -34.8

# REPLICA AND BIAS
REPLICA_Y = -11.5
REPLICA_COLUMNS = [round(6.6 * k, 2) for k in range(-3, 4)]
IBIAS_LINE = -9.4
BR_LINE = -13.7
RAIL = (-16.2, -15.2)  # gnd rail with its substrate tie
BOTTOM = -41.0
TOP = 53.0 + LIFT
EDGE = 86.0


class Drawing(drawing.Drawing):
    def plates(self, low, high, x1, y1, x2, y2, mirror=False, cut_x=None, cut_y=None):
        """Plates from metal low to metal high over one box, joined by arrays of cuts (within cut_x, cut_y)."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.rect(metal, x1, y1, x2, y2, mirror)
        cx1, cx2 = cut_x or (x1, x2)
        cy1, cy2 = cut_y or (y1, y2)
        for metal in levels[:-1]:
            cut, size, pitch, inset = CUTS[metal]
            self.cuts(cut, cx1 + inset, cy1 + inset, cx2 - inset, cy2 - inset, size, pitch, mirror)


def tap(d, x1, x2, y, away, reach, mirror=False):
    """A row of Via1 cuts on a resistor's Metal1 end at height y, and Metal2 reaching away from the body."""
    d.cuts("V1", x1 + 0.05, y - 0.1, x2 - 0.05, y + 0.1, 0.19, 0.41, mirror)
    d.rect("M2", x1, y - 0.15 * away, x2, y + reach * away, mirror)


# INPUT PAIR
def sides(row):
    return PATTERN if row % 2 == 0 else PATTERN.translate(str.maketrans("pn", "np"))


def channels():
    """(kind, rows below and above, lower and upper track centres, their nets)

    Collector channels lie between a row pair's collectors, base channels between bases and outside the
    outer rows. Each side's base track has one neighbour of its own collector and two of the other's, so
    the couplings from base to collector partly cancel in differential operation.
    """
    y = [ARRAY_Y + row * ROW_PITCH for row in range(ROWS)]
    found = [("b", (None, 0), y[0] - FAR, y[0] - NEAR, ("inp", "inn"))]
    for pair in range(ROWS // 2):
        low, high = 2 * pair, 2 * pair + 1
        found.append(("c", (low, high), y[low] + NEAR, y[high] - NEAR, ("outp", "outn")))
    for pair in range(1, ROWS // 2):
        low, high = 2 * pair - 1, 2 * pair
        nets = ("inp", "inn") if pair == 1 else ("inn", "inp")
        found.append(("b", (low, high), y[low] + NEAR, y[high] - NEAR, nets))
    found.append(("b", (ROWS - 1, None), y[-1] + NEAR, y[-1] + FAR, ("inp", "inn")))
    return found


def pair(d):
    for row in range(ROWS):
        y = ARRAY_Y + row * ROW_PITCH
        for x in COLUMNS:
            d.pcell("npn13G2", x, y, flip=row % 2 == 1, Nx=1)

        # emitter bus to both gnd straps
        d.rect("M2", GND_STRAP[0], y - 0.785, -GND_STRAP[0], y + 0.785)
        d.cuts("V1", -0.3, y - 0.6, 0.3, y + 0.6, 0.19, 0.48)

    # risers from each unit's collector or base to its own track
    # A riser to the far track of a channel passes one of the other row, which belongs to the other side.
    # Both jog apart at the pin to a quarter pitch, so the two do not run side by side.
    reach = max(abs(x) for x in COLUMNS) + OFFSET + 0.82
    net_of = {"c": {"p": "outp", "n": "outn"}, "b": {"p": "inp", "n": "inn"}}
    for kind, (low, high), low_y, high_y, nets in channels():
        for row in (low, high):
            if row is None:
                continue
            y = ARRAY_Y + row * ROW_PITCH
            sign = 1 if row == low else -1
            for x, side in zip(COLUMNS, sides(row)):
                track = low_y if nets[0] == net_of[kind][side] else high_y
                far = abs(track - y) > 3.0 and low is not None and high is not None
                xr = x - sign * (SPREAD if far else OFFSET)
                if far:
                    d.rect("M1", min(x, xr) - 0.35, y + sign * 1.01, max(x, xr) + 0.35, y + sign * 1.71)
                d.rect("M1", xr - 0.35, y + sign * 1.05, xr + 0.35, track + sign * 0.31)
                d.via("M1", "TM1", xr, track)

        # tracks
        for net, track in zip(nets, (low_y, high_y)):
            mirror = net.endswith("n")
            if kind == "b":
                d.rect("TM1", BASE_TRUNK[0], track - TRACK / 2, reach, track + TRACK / 2, mirror)
                continue
            d.rect("TM1", JUMP[0], track - TRACK / 2, reach, track + TRACK / 2, mirror)
            d.rect("M5", OUT_TRUNK[0] + 0.2, track - TRACK / 2, JUMP[1], track + TRACK / 2, mirror)
            for x1, x2 in ((OUT_TRUNK[0] + 0.42, OUT_TRUNK[1] - 0.42), (JUMP[0] + 0.42, JUMP[1] - 0.1)):
                d.cuts("TV1", x1, track - 0.21, x2, track + 0.21, 0.42, 0.84, mirror)

    # substrate ties on the axis and under the gnd straps
    bottom, top = ARRAY_Y - 3.3, ARRAY_Y + (ROWS - 1) * ROW_PITCH + 3.3
    d.pcell("ptap1", -0.5, bottom, w="1u", l=f"{top - bottom:.2f}u")
    d.rect("pSD", -0.7, bottom - 0.03, 0.7, top + 0.03)
    for mirror in (False, True):
        d.pcell("ptap1", -EDGE_TIE - 1.0 if mirror else EDGE_TIE, RAIL[1] + 0.3, w="1u",
                l=f"{top - RAIL[1] - 0.3:.2f}u")
        d.rect("M1", EDGE_TIE + 0.08, RAIL[1] - 0.1, EDGE_TIE + 0.92, RAIL[1] + 0.6, mirror)
        d.rect("pSD", EDGE_TIE - 0.03, RAIL[1] - 0.1, EDGE_TIE + 1.2, top + 0.03, mirror)
        d.plates("M2", "M3", GND_STRAP[0], BOTTOM, GND_STRAP[1], top, mirror)
        d.cuts("V1", EDGE_TIE + 0.2, RAIL[0] + 0.1, EDGE_TIE + 0.8, top - 0.3, 0.19, 0.48, mirror)

    # trunks, collectors up to the load coil ports and bases down to the input ports
    first = min(low for kind, _, low, _, _ in channels() if kind == "c")
    base_top = max(high for kind, _, _, high, _ in channels() if kind == "b")
    for mirror in (False, True):
        d.rect("TM1", OUT_TRUNK[0], first - TRACK / 2, OUT_TRUNK[1], TOP, mirror)
        d.rect("TM1", BASE_TRUNK[0], BOTTOM, BASE_TRUNK[1], base_top + TRACK / 2, mirror)


# REPLICA
def replica(d):
    y = REPLICA_Y
    for x in REPLICA_COLUMNS:
        d.pcell("npn13G2", x, y, Nx=1)
        d.rect("M1", x - 0.35, y + 1.05, x + 0.35, IBIAS_LINE + 0.3)
        d.cuts("V1", x - 0.3, IBIAS_LINE - 0.1, x + 0.3, IBIAS_LINE + 0.1, 0.19, 0.41)
        d.rect("M1", x - 0.35, BR_LINE - 0.3, x + 0.35, y - 1.05)
        d.cuts("V1", x - 0.3, BR_LINE - 0.1, x + 0.3, BR_LINE + 0.1, 0.19, 0.41)
    span = max(REPLICA_COLUMNS) + 0.7
    d.rect("M2", -span, IBIAS_LINE - 0.3, span, IBIAS_LINE + 0.3)
    d.rect("M2", -span, BR_LINE - 0.3, span, BR_LINE + 0.3)
    d.plates("M2", "M3", GND_STRAP[0], y - 0.785, -GND_STRAP[0], y + 0.785,
             cut_x=(GND_STRAP[1], -GND_STRAP[1]))

    # ibias from the replica collectors to C_B
    d.via("M2", "TM1", 0.0, IBIAS_LINE)
    d.rect("TM1", -3.0, -19.0, 3.0, IBIAS_LINE + 0.82)


# BIAS
def bias(d):
    # C_B on the axis, its bottom plate tied to the gnd rail
    d.pcell("cmim", -10.0, -38.2, w="20u", l="20u")
    d.rect("TM1", -2.0, BOTTOM, 2.0, -37.0)
    d.rect("M5", -8.0, -18.0, 8.0, RAIL[1])
    for x in (-6.0, -2.0, 2.0, 6.0):
        d.via("M1", "M5", x, sum(RAIL) / 2)

    # R_BR, ibias to br
    d.pcell("rppd", 12.0, -35.0, w="0.5u", l="16.4u", b=0)
    tap(d, 12.02, 12.48, -18.32, 1, 4.9)
    tap(d, 12.02, 12.48, -35.28, -1, 1.4)
    d.via("M2", "TM1", 12.25, -36.3)
    d.rect("TM1", 9.0, -37.12, 13.07, -35.48)

    # ibias line on Metal4 to the two base resistors
    d.rect("M4", -41.35, -36.6, 41.35, -36.0)

    # gnd rail with its substrate tie, joined to the straps by the tie columns' cuts
    d.pcell("ptap1", -EDGE + 0.5, RAIL[0], w=f"{2 * EDGE - 1.0:.2f}u", l="1u")


# ONE SIDE
# Drawn for the p side and mirrored for the n side: R_B, C_F, R_F, R_L and their wiring.
def side(d, mirror):
    # R_B 2 kohm, ibias to the base trunk
    d.pcell("rppd", -41.5, -30.0, mirror, w="1u", l="7.4u", b=0)
    tap(d, -41.48, -40.52, -30.28, -1, 6.0, mirror)
    d.via("M2", "M4", -41.0, -36.3, mirror=mirror)
    tap(d, -41.48, -40.52, -22.32, 1, 1.5, mirror)
    d.via("M2", "TM1", -41.0, -21.0, mirror=mirror)
    d.rect("TM1", -41.0, -21.82, BASE_TRUNK[0] + 0.5, -20.18, mirror)

    # C_F 1.9 pF, its bottom plate joined to the base trunk below the collector trunk's foot
    d.pcell("cmim", -83.4, -6.0, mirror, w="35.4u", l="35.4u")
    d.rect("M5", -47.6, -6.4, BASE_TRUNK[1] - 0.3, 0.3, mirror)
    d.cuts("TV1", BASE_TRUNK[0] + 0.42, -6.3, BASE_TRUNK[1] - 0.42, 0.2, 0.42, 0.84, mirror)
    d.rect("TM1", -EDGE, 26.3, -83.0, 29.3, mirror)

    # R_F 290 ohm, collector trunk to the feedback coil port
    d.pcell("rppd", -83.5, 40.0 + LIFT, mirror, w="4u", l="4.2u", b=0)
    tap(d, -83.48, -79.52, 44.48 + LIFT, 1, 3.0, mirror)
    d.plates("M2", "TM1", -83.48, 46.2 + LIFT, -79.52, 48.2 + LIFT, mirror)
    d.rect("TM1", -83.48, 46.2 + LIFT, OUT_TRUNK[1], 48.2 + LIFT, mirror)
    tap(d, -83.48, -79.52, 39.72 + LIFT, -1, 2.5, mirror)
    d.plates("M2", "TM1", -83.48, 37.0 + LIFT, -79.52, 38.9 + LIFT, mirror)
    d.rect("TM1", -EDGE, 37.0 + LIFT, -79.52, 38.9 + LIFT, mirror)

    # R_L 10 ohm, vdd to the load coil port
    d.pcell("rppd", -30.0, 48.0 + LIFT, mirror, w="20u", l="0.5u", b=0)
    tap(d, -29.98, -10.02, 47.72 + LIFT, -1, 2.7, mirror)
    tap(d, -29.98, -10.02, 48.78 + LIFT, 1, 2.0, mirror)
    d.plates("M2", "TM1", -29.98, 49.3 + LIFT, -10.02, 50.78 + LIFT, mirror)
    d.rect("TM1", -29.98, 49.3 + LIFT, -10.02, TOP, mirror)

    # substrate ties along the outer edge and between C_F and the base trunk
    for x, top in ((-EDGE + 0.5, 50.0 + LIFT), (-47.3, 30.0)):
        d.pcell("ptap1", x, RAIL[1] + 0.3, mirror, w="1u", l=f"{top - RAIL[1] - 0.3:.2f}u")
        d.rect("M1", x + 0.08, RAIL[1] - 0.1, x + 0.92, RAIL[1] + 0.6, mirror)
        d.rect("pSD", x - 0.03, RAIL[1] - 0.1, x + 1.03, RAIL[1] + 0.4, mirror)


def draw(layout):
    cell = layout.create_cell("lna_stage")
    d = Drawing(layout, cell)
    pair(d)
    replica(d)
    bias(d)
    side(d, False)
    side(d, True)

    # vdd bus under both load resistors
    d.plates("M2", "M4", -29.98, 45.0 + LIFT, 29.98, 46.8 + LIFT)
    d.plates("M3", "M4", -3.5, 45.0 + LIFT, 3.5, TOP, cut_y=(46.9 + LIFT, TOP))

    # ports
    for name, layer, x, y in (("outp", "TM1", -44.5, TOP - 0.5), ("outn", "TM1", 44.5, TOP - 0.5),
                              ("lp", "TM1", -20.0, TOP - 0.5), ("ln", "TM1", 20.0, TOP - 0.5),
                              ("vdd", "M3", 0.0, TOP - 0.5),
                              ("fbp", "TM1", -EDGE + 0.5, 38.0 + LIFT), ("fbn", "TM1", EDGE - 0.5, 38.0 + LIFT),
                              ("fbqp", "TM1", -EDGE + 0.5, 27.8), ("fbqn", "TM1", EDGE - 0.5, 27.8),
                              ("inp", "TM1", -38.5, BOTTOM + 0.5), ("inn", "TM1", 38.5, BOTTOM + 0.5),
                              ("ibias", "TM1", 0.0, BOTTOM + 0.5), ("gnd", "M2", -35.1, BOTTOM + 0.5)):
        d.label(name, layer, x, y)
    return cell


if __name__ == "__main__":
    drawing.write(draw, "lna_stage")
