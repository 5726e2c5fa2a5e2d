import heapq
import itertools
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
TIE_REACH = 20.0
SEARCH = 10.0
TOLERANCE = 0.0005
SHOWN = 10

# (rule, layer, number, wider than, run above, space) in um
WIDE_SPACING = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
] + [
    (f"M{index}.{suffix}", f"Metal{index}", number, width, run, space)
    for index, number in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
    for suffix, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

CHECKED = [ACTIV] + sorted({number for _, _, number, _, _, _ in WIDE_SPACING})


class Unreadable(Exception):
    pass


class Unmeasured(Exception):
    pass


def load(path):
    if not Path(path).is_file():
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: expected one top cell, found {len(tops)}")
    if all(region(layout, tops[0], number).is_empty() for number in CHECKED):
        raise Unreadable(f"{path}: no shapes on Activ or on any metal that the rules check")
    return layout, tops[0]


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(point, dbu):
    return f"({point[0] * dbu:.3f}, {point[1] * dbu:.3f})"


# tie distance

def outline(region):
    return np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in region.edges().each()], dtype=float)


def distances(points, segments):
    start = segments[:, :2]
    direction = segments[:, 2:] - start
    offset = points[:, None, :] - start[None, :, :]
    along = np.clip((offset * direction).sum(axis=2) / np.maximum((direction ** 2).sum(axis=1), 1.0), 0.0, 1.0)
    gap = offset - along[..., None] * direction
    return np.hypot(gap[..., 0], gap[..., 1])


def clip(points, left, bottom, right, top):
    for axis, edge, below in ((0, left, False), (0, right, True), (1, bottom, False), (1, top, True)):
        kept = []
        for index, current in enumerate(points):
            previous = points[index - 1]
            current_in = current[axis] <= edge if below else current[axis] >= edge
            previous_in = previous[axis] <= edge if below else previous[axis] >= edge
            if current_in != previous_in:
                share = (edge - previous[axis]) / (current[axis] - previous[axis])
                kept.append(tuple(p + share * (c - p) for p, c in zip(previous, current)))
            if current_in:
                kept.append(current)
        points = kept
        if not points:
            break
    return points


def bound(points, segments):
    table = distances(np.array(points), segments)
    nearest = table.min(axis=1)
    best = int(nearest.argmax())
    return float(nearest[best]), points[best], float(table.max(axis=0).min())


def halves(points):
    xs, ys = [x for x, _ in points], [y for _, y in points]
    left, bottom, right, top = min(xs), min(ys), max(xs), max(ys)
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    cuts = [((left, bottom, middle_x, top), (middle_x, bottom, right, top)),
            ((left, bottom, right, middle_y), (left, middle_y, right, top))]
    if top - bottom > right - left:
        cuts.reverse()
    return [[part for part in (clip(points, *box) for box in cut) if part] for cut in cuts]


def farthest(polygons, segments, tolerance, floor=0.0):
    # branch and bound over convex pieces. the distance to one edge is convex, so over a
    # piece it peaks at a vertex, and the least of those peaks bounds the distance to the
    # nearest edge from above. pieces are halved along whichever axis lowers that bound
    # more, so they stay long where the worst points lie midway between two parallel ties.
    worst, where = -1.0, None
    heap = []
    order = itertools.count()

    def keep(part, lower, point, upper):
        nonlocal worst, where
        if lower > worst:
            worst, where = lower, point
        if upper > max(worst, floor) + tolerance:
            heapq.heappush(heap, (-upper, next(order), part))

    for polygon in polygons:
        for piece in polygon.decompose_convex():
            part = [(float(point.x), float(point.y)) for point in piece.each_point()]
            keep(part, *bound(part, segments))
    steps = 0
    while heap:
        upper, _, points = heapq.heappop(heap)
        if -upper <= max(worst, floor) + tolerance:
            break
        steps += 1
        if steps > 200_000:
            raise Unmeasured("LU.b distance did not converge")
        options = [[(part, bound(part, segments)) for part in cut] for cut in halves(points)]
        chosen = min(options, key=lambda cut: (max(found[2] for _, found in cut), sum(found[2] for _, found in cut)))
        for part, found in chosen:
            keep(part, *found)
    return worst, where


def tie_distance(layout, cell):
    active = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    n_active = (active - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = active & psd & pwell
    if n_active.is_empty() or ties.is_empty():
        return n_active, ties, None, []
    segments = outline(ties)
    tolerance = TOLERANCE / layout.dbu
    reach = TIE_REACH / layout.dbu
    worst = farthest(n_active.each(), segments, tolerance)
    far = []
    if worst[0] > reach:
        for polygon in n_active.each():
            distance, point = farthest([polygon], segments, tolerance, reach)
            if distance > reach:
                far.append((distance, point, polygon))
    return n_active, ties, worst, sorted(far, key=lambda item: -item[0])


def check_ties(layout, cell):
    dbu = layout.dbu
    n_active, ties, worst, far = tie_distance(layout, cell)
    area = n_active.area() * dbu ** 2
    if n_active.is_empty():
        print("LU.b    nothing to measure, no N+ active outside wells")
        return 0
    if ties.is_empty():
        print(f"LU.b    no substrate tie for {area:.1f} um2 of N+ active outside wells, limit {TIE_REACH:g} um")
        for polygon in list(n_active.each())[:SHOWN]:
            print(f"  untied N+ at {polygon.bbox().to_dtype(dbu)}")
        return n_active.count()
    distance, point = worst
    print(f"LU.b    worst {distance * dbu:.3f} um from N+ at {um(point, dbu)} to the nearest substrate tie, "
          f"limit {TIE_REACH:g} um, {area:.1f} um2 of N+ outside wells, {ties.count()} ties")
    for distance, point, polygon in far[:SHOWN]:
        print(f"  {distance * dbu:.3f} um at {um(point, dbu)} in N+ {polygon.bbox().to_dtype(dbu)}")
    return len(far)


# space beside wide lines

def wide_spacing(layout, cell, number, width, run):
    metal = region(layout, cell, number)
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    # shielding stays off, because a wide line's own outline would hide it from a wide
    # neighbour. the gap between two wide lines is then found once from each side.
    pairs = metal.separation_check(wide, round(SEARCH / layout.dbu), False, db.Metrics.Euclidian,
                                   None, round(run / layout.dbu) + 1, None, False)
    unique = {frozenset((pair.first, pair.second)): pair for pair in pairs.each()}
    return metal, wide, sorted(unique.values(), key=lambda pair: pair.distance())


def check_spacing(layout, cell, rule, name, number, width, run, space):
    dbu = layout.dbu
    metal, wide, pairs = wide_spacing(layout, cell, number, width, run)
    label = f"{rule:7} "
    if metal.is_empty():
        print(f"{label}nothing to measure, {name} is empty")
        return 0
    if wide.is_empty():
        print(f"{label}nothing to measure, no {name} wider than {width:g} um")
        return 0
    beside = f"beside {name} wider than {width:g} um over a run above {run:g} um"
    if not pairs:
        print(f"{label}nothing to measure, no {name} within {SEARCH:g} um {beside}")
        return 0
    close = [pair for pair in pairs if pair.distance() < round(space / dbu)]
    nearest = pairs[0]
    centre = nearest.bbox().center()
    print(f"{label}smallest space {nearest.distance() * dbu:.3f} um at {um((centre.x, centre.y), dbu)} {beside}, "
          f"limit {space:g} um")
    for pair in close[:SHOWN]:
        print(f"  {pair.distance() * dbu:.3f} um at {pair.to_dtype(dbu)}")
    return len(close)


def check(path):
    layout, cell = load(path)
    failures = check_ties(layout, cell)
    for row in WIDE_SPACING:
        failures += check_spacing(layout, cell, *row)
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
    except Unmeasured as error:
        print(f"rules: cannot measure, {error}", file=sys.stderr)
        return 2
    print(f"{failures} violation{'s' if failures > 1 else ''}" if failures else "rules hold")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
