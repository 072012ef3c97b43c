import argparse
import math
import os
import sys

import klayout.db as db

# RULES
TIE_REACH_UM = 20.0  # LU.b

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

# layer, name, wider than, run above, space (um)
WIDE_SPACE_RULES = [
    ((8, 0), "M1.e", 0.3, 1.0, 0.22),
    ((8, 0), "M1.f", 10.0, 10.0, 0.6),
    ((10, 0), "M2.e", 0.39, 1.0, 0.24),
    ((10, 0), "M2.f", 10.0, 10.0, 0.6),
    ((30, 0), "M3.e", 0.39, 1.0, 0.24),
    ((30, 0), "M3.f", 10.0, 10.0, 0.6),
    ((50, 0), "M4.e", 0.39, 1.0, 0.24),
    ((50, 0), "M4.f", 10.0, 10.0, 0.6),
    ((67, 0), "M5.e", 0.39, 1.0, 0.24),
    ((67, 0), "M5.f", 10.0, 10.0, 0.6),
    ((134, 0), "TM2.c", 5.0, 50.0, 5.0),
]

# Spaces are looked for up to this far beyond each rule. When no wide line
# has a neighbour that close, the margin printed is this bound.
SEARCH_UM = 10.0

CIRCLE_POINTS = 64


class MarginError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise MarginError("no layout at %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MarginError("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MarginError("%s has %d top cells, expected one" % (path, len(tops)))
    return layout, tops[0]


def check_netlist(layout, top, path):
    """The layout must be the cell of the netlist, with the same labelled ports."""
    if not os.path.isfile(path):
        raise MarginError("no netlist at %s" % path)
    ports = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == top.name:
                ports = set(fields[2:])
    if ports is None:
        raise MarginError("%s holds no subcircuit %s" % (path, top.name))
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string)
    if labels != ports:
        raise MarginError("labels of %s (%s) differ from the ports of %s (%s)"
                          % (top.name, " ".join(sorted(labels)), path, " ".join(sorted(ports))))


def region(layout, top, spec):
    index = layout.find_layer(spec[0], spec[1])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    # Vertices on the circle, so the grown ties never reach past the true
    # distance and the distance found is never too short.
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


# LATCH-UP TIE REACH
def largest_tie_distance(layout, top):
    """Largest distance in um from N+ active outside an n-well to a substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    n_active = activ - psd - nwell
    ties = (activ & psd) - nwell
    if n_active.is_empty():
        return 0.0
    if ties.is_empty():
        raise MarginError("no substrate tie in the layout")
    pieces = ties.decompose_trapezoids_to_region()

    def reached(distance):
        grown = db.Region()
        shape = circle(distance)
        for piece in pieces.each():
            grown.insert(db.Region(piece).minkowski_sum(shape))
        return (n_active - grown).is_empty()

    low, high = 0, int((n_active.bbox() + ties.bbox()).perimeter())
    while high - low > 1:
        middle = (low + high) // 2
        if reached(middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


# WIDE-LINE SPACE
def wide_space_margins(layout, top):
    """Smallest space beside wide lines minus its rule, one entry a rule."""
    results = []
    dbu = layout.dbu
    for spec, name, width, run, space in WIDE_SPACE_RULES:
        metal = region(layout, top, spec)
        half = int(round(width / 2 / dbu))
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            results.append((name, None, None))
            continue
        limit = int(round((space + SEARCH_UM) / dbu))
        pairs = metal.separation_check(wide, limit, False, db.Metrics.Projection, None,
                                       int(round(run / dbu)) + 1)
        distances = [pair.distance() * dbu for pair in pairs.each()]
        smallest = min(distances) if distances else None
        results.append((name, smallest, space))
    return results


def main(argv):
    parser = argparse.ArgumentParser(prog="rule_margins.py")
    parser.add_argument("layout")
    parser.add_argument("--netlist", help="extracted netlist whose cell the layout must be")
    parser.add_argument("--figures", action="store_true",
                        help="print the margins and leave the verdict to the rows that read them")
    args = parser.parse_args(argv[1:])
    try:
        layout, top = load(args.layout)
        if args.netlist:
            check_netlist(layout, top, args.netlist)
        distance = largest_tie_distance(layout, top)
        spaces = wide_space_margins(layout, top)
    except MarginError as error:
        print("rule_margins: %s" % error, file=sys.stderr)
        return 1

    tie_margin = TIE_REACH_UM - distance
    space_margin = SEARCH_UM
    for name, smallest, space in spaces:
        if space is None:
            print("%s: no wide line" % name)
            continue
        if smallest is None:
            print("%s: no neighbour within %.2f um of a wide line" % (name, space + SEARCH_UM))
            continue
        print("%s: smallest space %.3f um against %.2f um" % (name, smallest, space))
        space_margin = min(space_margin, smallest - space)
    print("LU.b: largest distance to a substrate tie %.3f um against %.1f um" % (distance, TIE_REACH_UM))
    print("tie_margin_um = %.3f" % tie_margin)
    print("wide_space_margin_um = %.3f" % space_margin)

    failures = []
    if tie_margin < 0:
        failures.append("N+ active lies %.3f um from a substrate tie, beyond %.1f um (LU.b)"
                        % (distance, TIE_REACH_UM))
    if space_margin < 0:
        failures.append("a space beside a wide line is %.3f um short of its rule" % -space_margin)
    for failure in failures:
        print("rule_margins: %s" % failure, file=sys.stderr)
    if args.figures:
        return 0
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
