import argparse
import re
import sys
from collections import defaultdict

from symmetry import SymmetryError, read_capacitors, sum_capacitors

# The range lines swing rail to rail once a range change
AGGRESSORS = "fast,fast_b"

# Highest supply of the corners, the largest edge
VDD = 1.32

# Kit MIM densities, cmim_core in the kit's capacitor library
MIM_AREA = 1.5e-15   # F/um2
MIM_EDGE = 40e-18    # F/um

SIZE = re.compile(r"(\w+)=(\S+)")


def mim_capacitance(path, cell):
    """MIM capacitance on each net of one subcircuit, both plates counted."""
    totals = defaultdict(float)
    inside = False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            word = fields[0].lower()
            if word == ".subckt":
                inside = len(fields) > 1 and fields[1] == cell
            elif word.startswith(".ends"):
                inside = False
            elif inside and word.startswith("x") and len(fields) > 3 and fields[3] == "cap_cmim":
                sizes = dict(SIZE.findall(line))
                try:
                    width, length = float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u"))
                except (KeyError, ValueError):
                    raise SymmetryError("cannot read the MIM sizes in: %s" % line.strip())
                value = width * length * MIM_AREA + 2 * (width + length) * MIM_EDGE
                totals[fields[1]] += value
                totals[fields[2]] += value
    return totals


def main(argv):
    parser = argparse.ArgumentParser(prog="kick.py")
    parser.add_argument("netlist", help="extracted netlist with Magic's wiring capacitors")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--victims", required=True, help="sensitive nets, with commas")
    parser.add_argument("--aggressors", default=AGGRESSORS, help="range lines of the cell, with commas")
    args = parser.parse_args(argv[1:])
    victims = args.victims.split(",")
    aggressors = args.aggressors.split(",")
    try:
        capacitors = read_capacitors(args.netlist, args.cell)
        mims = mim_capacitance(args.netlist, args.cell)
    except (OSError, SymmetryError) as error:
        print("kick: %s" % error, file=sys.stderr)
        return 1

    wiring, coupling = sum_capacitors(capacitors)
    missing = [net for net in victims + aggressors if net not in wiring]
    if missing:
        print("kick: %s carries no wiring capacitor on %s" % (args.netlist, " ".join(missing)), file=sys.stderr)
        return 1

    # Gate capacitance is left out of the node, so the kick is an upper bound
    for victim in victims:
        node = wiring[victim] + mims[victim]
        kicks = []
        for aggressor in aggressors:
            value = coupling[frozenset((aggressor, victim))]
            kicks.append(value * VDD / node)
            print("%s to %s %.4f fF" % (aggressor, victim, value * 1e15))
        print("%s node %.1f fF (wiring %.1f, MIM %.1f)" % (victim, node * 1e15, wiring[victim] * 1e15, mims[victim] * 1e15))
        print("kick_%s_mv = %.4g" % (victim, max(kicks) * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
