import math
import sys

import klayout.db as db

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
TIE_REACH = 20.0

# (layer, wider than, run above, space) in um
WIDE_SPACING = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
] + [
    (name, number, width, run, space)
    for name, number in (("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0)))
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class Unreadable(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius, dbu, sides=64):
    """A polygon inside the circle, so that the grown region never claims more reach than it has."""
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius / dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def tie_distance(layout, cell):
    """LU.b: the parts of N+ active in the p-well that lie farther than 20 um from a p+ tie."""
    active = region(layout, cell, ACTIV)
    well = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    pwell = db.Region(cell.bbox()) - well
    n_active = (active - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK)) & pwell
    ties = (active & region(layout, cell, PSD)) & pwell
    reach = ties.minkowski_sum(disc(TIE_REACH, layout.dbu)) if not ties.is_empty() else db.Region()
    far = n_active - reach
    return n_active, ties, far


def wide_spacing(layout, cell, number, width, run, space):
    """Edge pairs closer than space, with at least one edge on a part wider than width, over a run above run."""
    metal = region(layout, cell, number)
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.EdgePairs()
    wide_edges = metal.edges() & wide.edges()
    return wide_edges.separation_check(metal.edges(), round(space / layout.dbu), False, db.Metrics.Euclidian,
                                       None, round(run / layout.dbu) + 1)


def check(path):
    layout, cell = load(path)
    failures = 0
    n_active, ties, far = tie_distance(layout, cell)
    um2 = layout.dbu ** 2
    print(f"LU.b: {n_active.area() * um2:.1f} um2 of N+ active outside wells, {ties.count()} p+ ties, "
          f"{far.count()} pieces farther than {TIE_REACH:g} um")
    for polygon in list(far.each())[:10]:
        print(f"  LU.b at {polygon.bbox().to_dtype(layout.dbu)}")
    failures += far.count()
    for name, number, width, run, space in WIDE_SPACING:
        pairs = wide_spacing(layout, cell, number, width, run, space)
        print(f"{name}: space {space:g} um beside lines wider than {width:g} um over runs above {run:g} um, "
              f"{pairs.count()} violations")
        for pair in list(pairs.each())[:10]:
            print(f"  {name} at {pair.to_dtype(layout.dbu)}")
        failures += pairs.count()
    return failures


def main(argv):
    if len(argv) != 1:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        failures = check(argv[0])
    except Unreadable as error:
        print(f"rules: cannot read {error}", file=sys.stderr)
        return 2
    print(f"{failures} violations" if failures else "rules hold")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
