import argparse
import re
import sys
from collections import defaultdict

# Matched nets whose wiring loads must agree
PAIRS = [
    ("top", "top_left", "top_right"),
    ("top_sw", "top_left_mid_sw", "top_right_mid_sw"),
    ("bottom", "bottom_left", "bottom_right"),
]

# Aggressors of the inputs, each read into inn and, for comparison, inp
AGGRESSORS = ["out", "fast", "fast_b"]
VICTIMS = ["inn", "inp"]

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?", re.IGNORECASE)


class SymmetryError(Exception):
    pass


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise SymmetryError("cannot read the capacitance %s" % text)
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_capacitors(path, cell):
    """Capacitors of one subcircuit as (net, net, farads)."""
    try:
        handle = open(path)
    except OSError as error:
        raise SymmetryError("cannot open %s: %s" % (path, error.strerror))
    capacitors = []
    inside = found = False
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            word = fields[0].lower()
            if word == ".subckt":
                inside = len(fields) > 1 and fields[1] == cell
                found = found or inside
                continue
            if word.startswith(".ends"):
                inside = False
                continue
            if not inside:
                continue
            # A continued capacitor line would hide its value from us
            if word.startswith("+") and capacitors and capacitors[-1][3] == number - 1:
                raise SymmetryError("%s:%d: capacitor line continued: %s" % (path, number, line.strip()))
            if word[0] != "c":
                continue
            if len(fields) != 4:
                raise SymmetryError("%s:%d: cannot read the capacitor line: %s" % (path, number, line.strip()))
            try:
                value = farads(fields[3])
            except SymmetryError as error:
                raise SymmetryError("%s:%d: %s" % (path, number, error))
            capacitors.append((fields[1], fields[2], value, number))
    if not found:
        raise SymmetryError("%s holds no subcircuit %s" % (path, cell))
    if not capacitors:
        raise SymmetryError("%s carries no wiring capacitor in %s; it is not an extracted netlist"
                            " with parasitics" % (path, cell))
    return [item[:3] for item in capacitors]


def sum_capacitors(capacitors):
    """Wiring capacitance on each net, and between each pair of nets."""
    totals = defaultdict(float)
    coupling = defaultdict(float)
    for first, second, value in capacitors:
        totals[first] += value
        totals[second] += value
        coupling[frozenset((first, second))] += value
    return totals, coupling


def main(argv):
    parser = argparse.ArgumentParser(prog="symmetry.py")
    parser.add_argument("netlist", help="extracted netlist with Magic's wiring capacitors")
    parser.add_argument("--cell", default="uluwa_preamp")
    args = parser.parse_args(argv[1:])
    try:
        capacitors = read_capacitors(args.netlist, args.cell)
        totals, coupling = sum_capacitors(capacitors)
        named = [net for _, a, b in PAIRS for net in (a, b)] + AGGRESSORS + VICTIMS
        missing = [net for net in named if net not in totals]
        if missing:
            raise SymmetryError("%s carries no capacitor on %s" % (args.netlist, " ".join(missing)))
    except SymmetryError as error:
        print("symmetry: %s" % error, file=sys.stderr)
        return 1

    print("%d capacitors, %.1f fF in all" % (len(capacitors), sum(c[2] for c in capacitors) * 1e15))
    for name, first, second in PAIRS:
        a, b = totals[first] * 1e15, totals[second] * 1e15
        print("%s %.2f fF, %s %.2f fF" % (first, a, second, b))
        print("%s_mismatch_pct = %.3f" % (name, abs(a - b) / ((a + b) / 2) * 100))
    for victim in VICTIMS:
        for aggressor in AGGRESSORS:
            value = coupling[frozenset((aggressor, victim))] * 1e15
            print("%s_to_%s_ff = %.4f" % (aggressor, victim, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
