"""Layout of ncap_core, the NCAP cell with its 4-bit DAC, from the kit's PCells (writes build/gds/ncap_core.gds)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import ncap_dac  # noqa: E402  (puts the kit's PCell library on the path and registers SG13_dev)
import pya  # noqa: E402
from drawing import Drawing, write  # noqa: E402


def mim(drawing, side, x, y, mirror=False):
    drawing.pcell("cmim", -x - side if mirror else x, y, w=f"{side}u", l=f"{side}u")


# AXIS CAPACITORS
# Each capacitor between the two halves sits on the axis, its top plate reaching one side and its bottom
# plate the other, so no wire crosses the axis. C_E's anti-parallel pair puts one top plate on each side,
# so x and y see the same plates.
def axis_caps(d):
    # C_E: 2 x 50 fF, B below the emitters (top e2), A above (top e1)
    for top_is_e1, y0 in ((False, 12.5), (True, 22.0)):
        mim(d, 5.77, -2.885, y0)
        mirror = not top_is_e1
        yt = y0 + 1.0 if top_is_e1 else y0 + 1.5
        d.rect("TM1", -7.32, yt, -2.3, yt + 1.64, mirror)                  # top plate to its emitter
        d.rect("TM1", -7.32, min(yt, 19.18), -5.68, max(yt + 1.64, 20.82), mirror)
        yb = y0 + 3.0 if top_is_e1 else y0 + 1.5
        d.rect("M5", 3.2, yb, 7.0, yb + 2.0, mirror)                       # bottom plate to the other emitter
        d.rect("M5", 6.0, min(yb, 19.4), 7.0, max(yb + 2.0, 20.6), mirror)

    # cross-coupling: X1 c1 -> b2 (lower), X2 c2 -> b1 (upper)
    for mirror, y0, ytab, yb in ((False, 32.0, 40.0, 36.0), (True, 54.0, 62.0, 57.0)):
        mim(d, 18.26, -9.13, y0)
        d.rect("TM1", -14.5, ytab, -8.5, ytab + 2.0, mirror)
        d.rect("M5", 9.5, yb, 23.3, yb + 2.0, mirror)


# ONE HALF
# Drawn for the x side and mirrored for the y side: Q1, C_ac, R_par, R_B and the wiring of c1, b1 and e1.
def half(d, mirror):
    # pair transistor, Nx=3, emitters at -17.85, -16 and -14.15
    d.pcell("npn13G2", -17.85, 20.0, mirror, Nx=3)

    # collector c1: up to a TopMetal1 strap that runs to the coil port on the top edge
    # Twelve cuts a level carry the 1.8 mA of code 15 at tt.
    d.rect("M1", -18.0, 21.02, -14.0, 27.2, mirror)
    d.via("M1", "TM1", -16.0, 26.3, columns=4, rows=3, mirror=mirror, top_columns=2)
    d.rect("TM1", -17.5, 25.2, -14.5, 97.0, mirror)

    # emitter e1: Metal2 from the emitter bar to the port on the side edge and to C_E
    d.rect("M2", -66.0, 19.215, -6.5, 20.77, mirror)
    d.rect("M2", -66.0, 18.6, -19.0, 21.4, mirror)                     # the DC path, 2.8 um
    d.via("M2", "TM1", -6.5, 20.0, mirror=mirror)

    # base b1: Metal1 below the device, Metal5 up to the cross-coupling capacitor's plate
    d.rect("M1", -17.0, 15.5, -15.0, 18.98, mirror)
    d.rect("M1", -26.6, 15.5, -15.0, 16.5, mirror)
    d.rect("M1", -26.6, 15.5, -25.9, 16.9, mirror)
    d.via("M1", "M5", -23.0, 16.0, mirror=mirror)
    d.rect("M5", -23.3, 15.6, -22.7, 59.0, mirror)

    # R_B 10 kohm, vdd to b1
    d.pcell("rppd", -26.5, 17.0, mirror, w="0.5u", l="19.4u", b=0)
    d.rect("M1", -30.35, 36.39, -26.02, 37.01, mirror)
    d.via("M1", "M3", -30.0, 36.7, mirror=mirror)

    # R_par 3 kohm, vdd to c1
    d.pcell("rppd", -26.5, 44.0, mirror, w="1u", l="11.4u", b=0)
    d.rect("M1", -30.35, 43.39, -25.52, 43.87, mirror)
    d.via("M1", "M3", -30.0, 43.7, mirror=mirror)
    d.rect("M1", -26.48, 55.53, -15.65, 56.01, mirror)
    d.via("M1", "TM1", -16.0, 55.7, mirror=mirror)

    # C_ac 1 pF: top plate x (port on the side edge), bottom plate c1
    mim(d, 25.8, -62.0, 62.0, mirror)
    d.rect("TM1", -66.0, 74.0, -61.0, 76.0, mirror)
    d.rect("M5", -36.0, 70.4, -15.69, 71.6, mirror)
    d.via("M5", "TM1", -16.0, 71.0, mirror=mirror)

    # vdd strap
    d.rect("M3", -31.0, 2.0, -29.0, 96.0, mirror)


def dac(d):
    # DAC below the pair, centred on the axis, its t plate 1 um under the core's ground rail
    cell = ncap_dac.draw(d.layout)
    box = cell.dbbox()
    x0, y0 = -box.width() / 2, -1.0 - box.height()
    d.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x0, y0))))

    # its ports, labelled again in the top cell; gnd and vdd are labelled on the core's rails
    for layer_index in d.layout.layer_indexes():
        for shape in cell.shapes(layer_index).each(pya.Shapes.STexts):
            text = shape.dtext
            if text.string not in ("gnd", "vdd"):
                d.cell.shapes(layer_index).insert(text.moved(x0, y0))

    # ground ring to the core's rail, vdd strap to the DAC's vdd pin
    for x in (x0, -x0 - 2.0):
        d.rect("M1", x, y0 + box.height() - 2.0, x + 2.0, 5.0)
    d.rect("M3", -31.0, y0 - 3.5, -29.0, 2.0)
    d.rect("M3", -31.0, y0 - 3.5, x0 + 7.3, y0 - 2.5)
    d.rect("M3", x0 + 6.7, y0 - 3.5, x0 + 7.3, y0 + 0.5)


def draw(layout):
    cell = layout.create_cell("ncap_core")
    d = Drawing(layout, cell)
    half(d, False)
    half(d, True)
    axis_caps(d)
    dac(d)

    # supply rails and substrate ties
    d.rect("M3", -31.0, 94.0, 31.0, 96.0)
    d.rect("M1", -66.0, 4.5, 66.0, 6.5)
    for x in range(-62, 63, 8):
        d.pcell("ptap1", x - 0.5, 5.0, w="1u", l="1u")

    # ports
    for name, layer, x, y in (("x", "TM1", -65.5, 75.0), ("y", "TM1", 65.5, 75.0),
                              ("c1", "TM1", -16.0, 96.5), ("c2", "TM1", 16.0, 96.5),
                              ("e1", "M2", -65.5, 20.0), ("e2", "M2", 65.5, 20.0),
                              ("vdd", "M3", 0.0, 95.0), ("gnd", "M1", 0.0, 5.5)):
        d.label(name, layer, x, y)
    return cell


if __name__ == "__main__":
    write(draw, "ncap_core")
