#!/usr/bin/env python3
import math
import os
import sys

import klayout.db as db

# layer numbers of the kit's layer table (sg13g2.lyp and sg13g2.map), datatype 0
ACTIV = 1
PSD = 14
NWELL = 31
METAL1 = 8
METAL2 = 10
METAL3 = 30
METAL4 = 50
METAL5 = 67
TOPMETAL2 = 134

# LU.b
TIE_DISTANCE = 20.0
CIRCLE_POINTS = 256

# wide-metal spacing: (rule, layer, width above, run above, least space), all in um
WIDE_METAL = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    *[(f"{name}.e", layer, 0.39, 1.0, 0.24) for name, layer in (("M2", METAL2), ("M3", METAL3), ("M4", METAL4), ("M5", METAL5))],
    *[(f"{name}.f", layer, 10.0, 10.0, 0.6) for name, layer in (("M2", METAL2), ("M3", METAL3), ("M4", METAL4), ("M5", METAL5))],
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: unreadable ({str(error).splitlines()[0]})") from error
    tops = [cell for cell in layout.top_cells() if not cell.is_empty()]
    if not tops or all(cell.bbox().empty() for cell in tops):
        raise LayoutError(f"{path}: no shapes")
    return layout, tops


def flat(layout, cell, number):
    index = layout.find_layer(number, 0)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    # vertices on the circle, one on each axis, so the reach along x and y is exact
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)), round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance(layout, cell):
    """N+ active outside an NWell that lies farther than TIE_DISTANCE from every substrate tie."""
    active = flat(layout, cell, ACTIV)
    implant = flat(layout, cell, PSD)
    well = flat(layout, cell, NWELL)
    n_active = active - implant - well
    ties = (active & implant) - well
    if n_active.is_empty():
        return 0
    reach = ties.minkowski_sum(circle(round(TIE_DISTANCE / layout.dbu))) if not ties.is_empty() else db.Region()
    return (n_active - reach).merged().count()


def wide_spacing(layout, cell, number, width, run, space):
    metal = flat(layout, cell, number)
    if metal.is_empty():
        return 0
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Euclidian, None,
                                   round(run / layout.dbu) + 1, None)
    return pairs.count()


def check(path):
    """{(cell, rule): violations} for every top cell of one GDS."""
    layout, tops = load(path)
    counts = {}
    for cell in tops:
        counts[(cell.name, "LU.b")] = tie_distance(layout, cell)
        for rule, number, width, run, space in WIDE_METAL:
            counts[(cell.name, rule)] = wide_spacing(layout, cell, number, width, run, space)
    return counts


def main(paths):
    if not paths:
        print("usage: rules.py GDS...", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            counts = check(path)
        except LayoutError as error:
            print(f"error {error}")
            failed = True
            continue
        for (cell, rule), count in counts.items():
            print(f"{cell} {rule}: {count} violations")
            failed = failed or count > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
