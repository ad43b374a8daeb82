# ==============================================================================
# rules.py   Latch-up tie distance and wide-line spacing measured
# ==============================================================================
# Two rules of the kit's layout rules, measured on a drawn GDS by the
# project's own code: LU.b (N+ Activ outside a well within 20 um of a
# substrate tie) and the wide-line spacing of Metal1 to Metal5 (M1.e, M1.f,
# Mn.e, Mn.f) and TopMetal2 (TM2.bR).

import math
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rule values, um
# ------------------------------------------------------------------------------
ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)

TIE_DISTANCE = 20.0

# layer, wider than, parallel run above, spacing
WIDE_RULES = [
    ("Metal1",    (8, 0),   0.30, 1.0,  0.22),
    ("Metal1",    (8, 0),   10.0, 10.0, 0.60),
    ("Metal2",    (10, 0),  0.39, 1.0,  0.24),
    ("Metal2",    (10, 0),  10.0, 10.0, 0.60),
    ("Metal3",    (30, 0),  0.39, 1.0,  0.24),
    ("Metal3",    (30, 0),  10.0, 10.0, 0.60),
    ("Metal4",    (50, 0),  0.39, 1.0,  0.24),
    ("Metal4",    (50, 0),  10.0, 10.0, 0.60),
    ("Metal5",    (67, 0),  0.39, 1.0,  0.24),
    ("Metal5",    (67, 0),  10.0, 10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0,  50.0, 5.0),
]

CIRCLE_POINTS = 128


class RuleError(RuntimeError):
    """A layout that cannot be measured."""


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def circle(radius):
    """Polygon inscribed in a circle of the radius, in database units."""
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       int(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def covered(target, ties, radius):
    return (target - ties.minkowski_sum(circle(radius))).is_empty()


def tie_distance(layout, cell):
    """Largest distance in um from N+ Activ outside a well to a substrate tie.

    Returns None when there is no such N+ area. The distance is found by
    bisection on the tie regions grown by a circle, to 5 nm.
    """
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    low, high = 0, to_dbu(layout, 1.0)
    while not covered(nplus, ties, high):
        low, high = high, 2 * high
        if high * layout.dbu > 1e4:
            return math.inf
    while high - low > to_dbu(layout, 0.005):
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------
def wide_part(metal, width):
    """Parts of the metal wider than width, by opening with just over width."""
    half = (width + 1) // 2 + 1
    return metal.sized(-half).sized(half) & metal


def wide_spacing(layout, cell, rule):
    """Edge pairs closer than the rule's spacing beside a wide line."""
    name, layer, width, run, space = rule
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return db.EdgePairs()
    wide = wide_part(metal, to_dbu(layout, width))
    if wide.is_empty():
        return db.EdgePairs()
    wide_edges = wide.edges()

    pairs = metal.space_check(to_dbu(layout, space), False, db.Metrics.Projection, None,
                              to_dbu(layout, run) + 1, None)
    found = db.EdgePairs()
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not (db.Edges([edge]) & wide_edges).is_empty():
                found.insert(pair)
                break
    return found


def smallest_gap(layout, pairs):
    gaps = [pair.distance() for pair in pairs.each()]
    return min(gaps) * layout.dbu if gaps else None


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def check(layout, cell):
    """Printed lines and the number of violations of one cell."""
    lines = []
    violations = 0

    distance = tie_distance(layout, cell)
    if distance is None:
        lines.append("%s LU.b no N+ Activ outside a well" % cell.name)
    else:
        bad = distance > TIE_DISTANCE
        violations += bad
        lines.append("%s LU.b largest N+ to substrate tie distance %.3f um (at most %g)%s"
                     % (cell.name, distance, TIE_DISTANCE, " VIOLATION" if bad else ""))

    for rule in WIDE_RULES:
        name, layer, width, run, space = rule
        pairs = wide_spacing(layout, cell, rule)
        count = pairs.count()
        violations += count
        gap = smallest_gap(layout, pairs)
        lines.append("%s %s spacing beside lines wider than %g um over runs above %g um: "
                     "%d below %g um%s" % (cell.name, name, width, run, count, space,
                                           "" if gap is None else ", smallest %.3f um" % gap))
    return lines, violations


def check_file(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError("%s: %s" % (path, error)) from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError("%s: %d top cells, one is needed" % (path, len(tops)))
    return check(layout, tops[0])


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    total = 0
    for path in paths:
        try:
            lines, violations = check_file(path)
        except RuleError as error:
            print("rules: %s" % error, file=sys.stderr)
            return 1
        print("\n".join(lines))
        total += violations
    print("rules: %d violations" % total)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
