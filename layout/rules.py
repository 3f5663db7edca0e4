# Latch-up and wide-line rules measured on a GDS
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Wide-line classes: figure, layer, width exceeded, run exceeded, least space (um)
WIDE_LINES = [
    ("m1_wide_space_um", "Metal1", 0.3, 1.0, 0.22),
    ("m1_huge_space_um", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"m{n}_{cls}_space_um", f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for cls, width, run, space in (("wide", 0.39, 1.0, 0.24), ("huge", 10.0, 10.0, 0.6))
] + [
    ("tm2_wide_space_um", "TopMetal2", 5.0, 50.0, 5.0),
]

LU_B_LIMIT = 20.0
CIRCLE_POINTS = 64
RESOLUTION = 0.005


class RuleError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        if region.is_empty():
            raise RuleError(f"{path} has no {name} ({number}/{datatype}) in {top.name}")
        regions[name] = region.merged()
    return layout.dbu, regions


def circle(radius_dbu):
    """Polygon inscribed in a circle, so a reach it covers is never overstated."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def farthest_from_tie(dbu, regions):
    """Largest distance from any N+ Activ outside an n-well to the nearest p+ tie (LU.b)."""
    outside = regions["Activ"] - regions["NWell"]
    nplus = outside - regions["pSD"]
    ties = outside & regions["pSD"]
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    def covered(reach):
        grown = ties.minkowski_sum(circle(reach / dbu)) if reach > 0 else ties
        return (nplus - grown).is_empty()

    box = (nplus + ties).bbox()
    low, high = 0.0, (box.width() + box.height()) * dbu
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def least_wide_space(dbu, region, width, run):
    """Least space beside a line wider than width over a parallel run above run (um)."""
    half = int(round(width / 2 / dbu)) + 1
    wide = region.sized(-half).sized(half)
    if wide.is_empty():
        return None
    box = region.bbox()
    reach = 1.0
    limit = max(box.width(), box.height()) * dbu
    while True:
        # Unshielded: the wide lines are also in region, and their coincident
        # edges would shield every pair. The least distance is the same.
        pairs = region.separation_check(wide, int(round(reach / dbu)), min_projection=int(round(run / dbu)) + 1,
                                        shielded=False)
        if not pairs.is_empty():
            return min(pair.distance() for pair in pairs.each()) * dbu
        if reach >= limit:
            return math.inf
        reach *= 4


def measure(path):
    dbu, regions = read(path)
    figures = [("lu_b_farthest_um", farthest_from_tie(dbu, regions), LU_B_LIMIT, "max")]
    for name, layer, width, run, space in WIDE_LINES:
        value = least_wide_space(dbu, regions[layer], width, run)
        figures.append((name, value, space, "min"))
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py GDS", file=sys.stderr)
        return 2
    try:
        figures = measure(argv[1])
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print(f"rules: {argv[1]}")
    for name, value, limit, sense in figures:
        if value is None:
            print(f"{name} = none  (no such line; limit {limit})")
            continue
        ok = value <= limit if sense == "max" else value >= limit
        print(f"{name} = {value:.3f}  ({'at most' if sense == 'max' else 'at least'} {limit}: {'met' if ok else 'MISSED'})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
