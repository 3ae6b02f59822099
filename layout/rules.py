"""LU.b and the wide-line spacing rules of SG13G2, measured on a GDS as the rules' text reads.

Run with KLayout's Python: $PYTHON_EXE layout/rules.py build/layout/cp.gds [more.gds ...]
"""

import math
import sys

import klayout.db as kdb

ACTIV, CONT, PSD, NSD_BLOCK, NWELL = (1, 0), (6, 0), (14, 0), (7, 21), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH = 20.0

# name, layer, space, wider than, parallel run over (um)
SPACING = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for _n in range(2, 6):
    SPACING += [(f"M{_n}.e", f"Metal{_n}", 0.24, 0.39, 1.0), (f"M{_n}.f", f"Metal{_n}", 0.6, 10.0, 10.0)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# A 256-gon inside the circle is short of the radius by 20 um x (1 - cos(pi/256)), 1.5 nm.
CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


def load(path):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as error:  # KLayout raises its own RuntimeError for any unreadable file
        raise RuleError(f"{path}: not a readable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def circle(radius, dbu):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(kdb.Point(round(radius * math.cos(angle) / dbu), round(radius * math.sin(angle) / dbu)))
    return kdb.Polygon(points)


def within(ties, reach, dbu):
    """Everything within reach of a tie, a little less near the rounded corners."""
    covered = kdb.Region()
    disc = circle(reach, dbu)
    for polygon in ties.each():
        covered.insert(polygon.minkowski_sum(disc, False))
    return covered.merged() + ties


def tie_distance(layout, top):
    """LU.b: count of N+ pieces outside NWell farther than TIE_REACH from a substrate tie, and the
    largest distance from any part of such an area to its nearest tie (um)."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return len(list(nplus.each())), math.inf

    violations = nplus - within(ties, TIE_REACH, dbu)
    count = len(list(violations.each()))

    # worst distance by bisection on the covering radius, to 5 nm
    low, high = 0.0, TIE_REACH
    if count:
        box = nplus.bbox() + ties.bbox()
        high = math.hypot(box.width(), box.height()) * dbu
    while high - low > 0.005:
        middle = (low + high) / 2
        if (nplus - within(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return count, high


def wide_spacing(layout, top, layer, space, wider, run):
    """Count of spaces under `space` between a line wider than `wider` and any other metal of the
    layer over a parallel run longer than `run`, and the smallest such space found (um)."""
    dbu = layout.dbu
    metal = region(layout, top, METALS[layer])
    half = round(wider / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, None
    reach = round((space + 1.0) / dbu)
    pairs = metal.space_check(reach, False, kdb.Metrics.Euclidian, None, round(run / dbu) + 1, None)
    pairs = [pair for pair in pairs.each()
             if not kdb.Edges([pair.first, pair.second]).interacting(wide).is_empty()]
    distances = [pair.distance() * dbu for pair in pairs]
    if not distances:
        return 0, None
    count = sum(1 for distance in distances if distance < space - 1e-6)
    return count, min(distances)


def check(path):
    """Print one line a rule and return the number of violations in the file."""
    layout, top = load(path)
    total = 0
    count, worst = tie_distance(layout, top)
    total += count
    print(f"{path} LU.b: {count} violations, farthest N+ {worst:.3f} um from a substrate tie (limit {TIE_REACH:g})")
    for name, layer, space, wider, run in SPACING:
        count, closest = wide_spacing(layout, top, layer, space, wider, run)
        total += count
        shown = "no wide line with a run beside it" if closest is None else f"closest {closest:.3f} um"
        print(f"{path} {name}: {count} violations, {shown} (limit {space:g} beside {layer} wider than "
              f"{wider:g} over runs above {run:g} um)")
    return total


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    total = 0
    for path in paths:
        try:
            total += check(path)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 2
    print(f"rules: {total} violations in {len(paths)} files")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
