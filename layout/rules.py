import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS (layers_def.drc, sg13g2.map)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULE VALUES (SG13G2 Layout Rules, LU.b, M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
TIE_REACH = 20.0
WIDE_LINE_RULES = [  # name, layer, line wider than, run above, least space (um)
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
] + [
    (f"M{n}.{rule}", f"Metal{n}", wider, run, space)
    for n in range(2, 6)
    for rule, wider, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

DISC_SIDES = 256  # a 20 um reach is short by at most 1.5 nm


class InputError(Exception):
    pass


def load(path, cell_name):
    if not Path(path).is_file():
        raise InputError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {str(error).splitlines()[0]}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise InputError(f"no cell in {path}")
        if len(tops) > 1:
            found = ", ".join(c.name for c in tops)
            raise InputError(f"{path} needs --cell (top cells: {found})")
        cell = tops[0]
    if cell.bbox().empty():
        raise InputError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def place(box, dbu):
    center = box.center()
    return center.x * dbu, center.y * dbu


def disc(radius):
    step = 2 * math.pi / DISC_SIDES
    return db.Polygon([
        db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
        for k in range(DISC_SIDES)
    ])


def beyond(targets, ties, reach):
    edges = ties.edges()
    pen = disc(reach)
    corners = db.Region([pen.moved(edge.p1.x, edge.p1.y) for edge in edges.each()])
    return targets - ties - edges.extended_out(reach) - corners


# LU.B SUBSTRATE TIES
def latchup(layout, cell):
    dbu = layout.dbu

    # The kit's nact_fet and ptap: Activ outside NWell and PWell block, N+ where neither pSD
    # nor nSD block covers it. In the kit's npn13G2 cell the Activ ring under pSD is then a
    # tie and the Activ strip beside the nSD block is N+.
    wells = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    activ = region(layout, cell, ACTIV) - wells
    psd = region(layout, cell, PSD)
    nplus = activ - psd - region(layout, cell, NSD_BLOCK)
    ties = activ & psd

    if nplus.is_empty():
        return "LU.b no N+ area outside NWell", 0
    if ties.is_empty():
        x, y = place(nplus.bbox(), dbu)
        return f"LU.b no substrate tie for N+ area at ({x:.2f}, {y:.2f})", nplus.count()

    # Every part of an N+ area must be in reach. The kit's deck is looser and flags an area
    # only when no part of it is in reach.
    reach = round(TIE_REACH / dbu)
    violations = nplus.interacting(beyond(nplus, ties, reach)).count()

    # worst distance by bisection, in dbu
    near, far = 0, round(1.01 * (nplus + ties).bbox().perimeter() / 2) + 2
    while far - near > 1:
        mid = (near + far) // 2
        if beyond(nplus, ties, mid).is_empty():
            far = mid
        else:
            near = mid
    remote = beyond(nplus, ties, near) if near else nplus
    x, y = place(next(remote.each()).bbox(), dbu)
    return f"LU.b margin {(reach - far) * dbu:.3f} um at ({x:.2f}, {y:.2f})", violations


# WIDE-LINE SPACING
def wide_line(layout, cell, name, layer, wider, run, space):
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer])

    # TopMetal2 under IND is left out of the wide lines, as the kit's TM2.bR does for inductors.
    lines = metal - region(layout, cell, IND) if name == "TM2.bR" else metal
    half = round(wider / 2 / dbu)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return f"{name} no wide line", 0

    # Unshielded because a wide line's own edges otherwise shield a wide neighbour.
    limit = round(space / dbu)
    pairs = metal.separation_check(
        wide, 2 * limit, False, db.Metrics.Projection, None, round(run / dbu) + 1, None, False
    )
    if pairs.is_empty():
        return f"{name} no neighbour within {2 * space:.2f} um of a wide line", 0

    # same pair seen from both lines
    unique = {}
    for pair in pairs.each():
        ends = [tuple(sorted([(e.p1.x, e.p1.y), (e.p2.x, e.p2.y)])) for e in (pair.first, pair.second)]
        unique[frozenset(ends)] = pair
    worst = min(unique.values(), key=lambda pair: pair.distance())
    violations = sum(1 for pair in unique.values() if pair.distance() < limit)
    x, y = place(worst.bbox(), dbu)
    return f"{name} margin {(worst.distance() - limit) * dbu:.3f} um at ({x:.2f}, {y:.2f})", violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    results = [latchup(layout, cell)]
    results += [wide_line(layout, cell, *rule) for rule in WIDE_LINE_RULES]
    for line, _ in results:
        print(line)
    violations = sum(count for _, count in results)
    noun = "violation" if violations == 1 else "violations"
    print(f"rules: FAIL ({violations} {noun})" if violations else "rules: PASS")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
