"""The project's own check of two of the kit's layout rules on a GDS.

The rules and their numbers are those of the SG13G2 Layout Rules: LU.b in section 7.2 (Latch-up), M1.e and M1.f
in section 5.16 (Metal1), Mn.e and Mn.f in section 5.17 (Metal(n), n = 2 to 5), and TM2.bR in section 5.25
(TopMetal2). Layer numbers are from the kit's layer map (sg13g2 stream layer mapping table).
"""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)

LATCHUP_REACH = 20.0

# rule, layer, width exceeded, parallel run exceeded, least space (um)
WIDE_SPACING = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def read(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name the one to check")
        cell = tops[0]
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius, dbu, sides=256):
    """A polygon holding the disc of this radius, so a reach is never cut short."""
    outer = radius / math.cos(math.pi / sides) / dbu
    points = [db.Point(round(outer * math.cos(2 * math.pi * k / sides)), round(outer * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def latchup(layout, cell, reach=LATCHUP_REACH):
    """N+ Activ outside NWell lying farther than the reach from every pSD tie outside NWell."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)
    n_plus = activ - psd - shapes(layout, cell, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    if ties.is_empty():
        return n_plus.count()
    covered = db.Region()
    outline = disc(reach, layout.dbu)
    for tie in ties.each():
        covered.insert(tie.minkowski_sum(outline, False))
    return (n_plus - covered.merged()).merged().count()


def wide_spacing(layout, cell, layer, width, run, space):
    """Pairs of edges closer than the space where one belongs to a line wider than the width, over a longer run."""
    metal = shapes(layout, cell, layer)
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Region.Projection, None,
                                   round(run / layout.dbu) + 1, None)
    return pairs.count()


def check(path, cell_name=None):
    layout, cell = read(path, cell_name)
    counts = {"LU.b": latchup(layout, cell)}
    for rule, layer, width, run, space in WIDE_SPACING:
        counts[rule] = wide_spacing(layout, cell, layer, width, run, space)
    return counts


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python -m cosca.layout_rules LAYOUT.gds [CELL]", file=sys.stderr)
        return 2
    try:
        counts = check(*arguments)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for rule, count in counts.items():
        print(f"{rule} = {count}")
    failed = [rule for rule, count in counts.items() if count]
    if failed:
        print(f"layout_rules: violations of {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
