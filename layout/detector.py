import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from leaf import PMOS_UNIT, UNIT_PITCH, Leaf, read_devices, read_ports  # noqa: E402

NAME = "uluwa_detector"

# Range lines end at the left edge. Their switches stand in a column left
# of the spines, so a range track crosses no other net.
RANGE = ["fast", "fast_b"]

# Track order in a channel, nearest the devices first. Every femtofarad
# that the series gate sees to a net other than X costs hold level, about
# 0.2 mV a femtofarad in the extracted leaf at tt.
LANES = ["x", "seriesgate", "hold", "clampgate"]

# Nets that reach the upper channel of the clamp and series row only from
# the MIMs above
PLATE_ONLY = ["hold", "x"]

# Spines from the outside in, nets not named first. Devices and MIMs whose
# nets sit further in are drawn nearer the spines. The vdd spine keeps hold
# away from the fast_b gates in the switch column.
SPINE_ORDER = ["pbias", "nbias", "ncasc", "pcasc", "vdd", "hold", "clampgate", "vss", "x", "seriesgate"]

# PITCHES
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
STRIP = 1.0
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.3
STUB_WIDTH = 0.2
GAP = 1.0
WELL_SPACE = 1.5
SWITCH_X = 1.0
LONG = 10.0  # NMOS bias units from this length
STACK_PITCH = 1.4
STACK_GAP = 0.8
MIM_GAP = 3.0


def units(device, width):
    """One single-finger copy a finger, as the bias leaf draws its units."""
    return [dict(device, w=width, ng=1, unit=True) for _ in range(device.get("ng", 1))]


def dummy(supply):
    return dict(PMOS_UNIT, name="dummy", nets=[supply] * 4, ng=1, unit=True)


def diode(device, index):
    """A single-finger terminal on the device's own gate net."""
    return device.get("ng", 1) == 1 and not device.get("unit") and device["nets"][index] == device["nets"][1]


def bottom_nets(device):
    return [device["nets"][i] for i in (0, 2) if not diode(device, i)]


def rise(net, plates):
    """Upper channel order from the devices up. Nets that only MIM plates
    reach sit nearest the tie strip, so their drops cross fewest tracks."""
    return (net in plates and net in PLATE_ONLY, rank(net))


def rank(net):
    return (net in RANGE, LANES.index(net) if net in LANES else len(LANES), net)


def inner(net):
    """Sort key that puts nets with inner spines first."""
    return -SPINE_ORDER.index(net) if net in SPINE_ORDER else 0


class Detector:
    def __init__(self, switch_width, spines):
        self.leaf = Leaf(NAME)
        self.tracks = []  # net, height, left, right
        self.strips = []  # kind, bottom
        self.ported = set()
        self.spine_x = SWITCH_X + switch_width + 1.0
        self.left = self.spine_x + spines * SPINE_PITCH + 0.6
        self.right = self.left

    # CHANNELS
    def channel(self, nets, y, strip=None):
        """Tracks upward from y, the tie strip first; returns their heights and the top."""
        heights = {}
        if strip:
            self.strips.append((strip[0], y))
            heights[strip[1]] = y + STRIP / 2
            y += STRIP + 0.5
        for index, net in enumerate(nets):
            # spare track between sensitive nets
            if index and net in LANES and nets[index - 1] in LANES:
                y += TRACK_PITCH
            heights[net] = y + TRACK_WIDTH / 2
            y += TRACK_PITCH
        return heights, y - TRACK_PITCH + TRACK_WIDTH if nets else y

    def close(self, ends):
        for (net, y), xs in ends.items():
            self.tracks.append((net, y, min(xs), max(xs)))

    # ROWS
    def place(self, device, x, base, terminals, inward):
        parts = self.leaf.mos(device, x, base)
        stripes = sorted(parts["source"] + parts["drain"], key=lambda b: b.left)
        sides = {"source": parts["source"], "drain": parts["drain"]}
        # A single finger that is no unit copy turns its drain to the spines,
        # which shortens the signal track. Unit copies keep the bias leaf's
        # source on the left.
        if len(stripes) == 2 and not device.get("unit"):
            near = 0 if inward == "left" else 1
            sides = {"drain": [stripes[near]], "source": [stripes[1 - near]]}
        gate = parts["gate"]
        for key, index in (("source", 2), ("drain", 0)):
            for stripe in sides[key]:
                if diode(device, index):
                    # Join the stripe to the gate bar in place, so the
                    # replica's drain needs no track of its own.
                    self.leaf.box("Metal1", stripe.left, stripe.bottom, stripe.right, gate.top)
                    left, right = min(stripe.left, gate.left), max(stripe.right, gate.right)
                    self.leaf.box("Metal1", left, gate.bottom, right, gate.top)
                    continue
                terminals.append((device["nets"][index], stripe.center().x, stripe.center().y, False))
        # gate contact on the finger nearest the spines
        first = 0 if inward == "left" else len(stripes) - 2
        gate_x = (stripes[first].center().x + stripes[first + 1].center().x) / 2
        terminals.append((device["nets"][1], gate_x, parts["gate"].center().y, True))
        return stripes[-1].right + 0.07, parts["gate"].top

    def row(self, devices, y, strip, top_strip=None, switches=(), plates=()):
        """Devices left to right, sources and drains below, gates above.
        Nets in plates get tracks in the upper channel for the MIMs above."""
        every = list(devices) + list(switches)
        lower = sorted({n for d in every for n in bottom_nets(d)} - {strip[1]}, key=rank, reverse=True)
        heights, y = self.channel(lower, y, strip)
        base = y + 0.6
        terminals = []
        top = base
        x = SWITCH_X
        for device in switches:
            right, gate_top = self.place(device, x, base, terminals, "right")
            top = max(top, gate_top)
            x = right + GAP
        assert x < self.spine_x, "the switches overrun the spines"
        x = self.left
        for device in devices:
            right, gate_top = self.place(device, x, base, terminals, "left")
            top = max(top, gate_top)
            self.right = max(self.right, right)
            x = x + UNIT_PITCH if device.get("unit") and device["model"].endswith("pmos") else right + GAP
        upper = {t[0] for t in terminals if t[3]} | set(plates)
        upper = sorted(upper - {top_strip[1] if top_strip else None}, key=lambda n: rise(n, plates))
        upper_heights, y = self.channel(upper, top + 0.5)
        if top_strip:
            y += 0.5
            upper_heights[top_strip[1]] = y + STRIP / 2
            self.strips.append((top_strip[0], y))
            y += STRIP
        # stubs
        ends = {}
        for net, tx, ty, gate in terminals:
            track_y = upper_heights[net] if gate else heights[net]
            self.leaf.via(tx, ty, "Metal1", "Metal2")
            self.leaf.strap("Metal2", [(tx, ty), (tx, track_y)], STUB_WIDTH)
            self.leaf.via(tx, track_y, "Metal1", "Metal2")
            ends.setdefault((net, track_y), []).append(tx)
        self.close(ends)
        return y, upper_heights

    # BLEED STACK
    def stack(self, units, y, switches):
        """Bleed units one a row between two tie strips, drains at the spine end."""
        self.strips.append(("p", y))
        bottom_tie = y + STRIP / 2
        y += STRIP + STACK_GAP
        drains, sources, gates = {}, [], []
        for unit in units:
            parts = self.leaf.mos(unit, self.left, y)
            # The left stripe is the drain, so that hold and bleedmid meet
            # their spine within a few microns.
            drain, source = sorted(parts["source"] + parts["drain"], key=lambda b: b.left)
            drains.setdefault(unit["nets"][0], []).append(drain.center())
            sources.append(source.center())
            gates.append(parts["gate"])
            self.right = max(self.right, source.right + 0.07)
            top = parts["gate"].top
            y += STACK_PITCH
        y = top + STACK_GAP
        self.strips.append(("p", y))
        top_tie = y + STRIP / 2
        # sources to both ties
        column = sources[0].x
        self.leaf.strap("Metal2", [(column, bottom_tie), (column, top_tie)], SPINE_WIDTH)
        for height in [p.y for p in sources] + [bottom_tie, top_tie]:
            self.leaf.via(column, height, "Metal1", "Metal2")
        # gates at the far end, away from the drains
        column = gates[0].right - 1.0
        self.leaf.strap("Metal2", [(column, gates[0].center().y), (column, gates[-1].center().y)], SPINE_WIDTH)
        for gate in gates:
            self.leaf.via(column, gate.center().y, "Metal1", "Metal2")
        gate_net = units[0]["nets"][1]
        self.leaf.port(gate_net, "Metal2", column, gates[0].center().y, 0.3)
        self.ported.add(gate_net)
        # drains joined on Metal2
        for points in drains.values():
            self.leaf.strap("Metal2", [(points[0].x, points[0].y), (points[-1].x, points[-1].y)], SPINE_WIDTH)
            for point in points:
                self.leaf.via(point.x, point.y, "Metal1", "Metal2")
        # The switch meets each drain strap at the drain nearest the other
        # net's, from above, so that its stubs run down and cross no gate.
        terminals = []
        order = sorted((p.y, net) for net, points in drains.items() for p in points)
        joins = [(a + b) / 2 for (a, first), (b, second) in zip(order, order[1:]) if first != second]
        middle = joins[0] if joins else order[0][0]
        heights = {net: min((p.y for p in points), key=lambda h: abs(h - middle)) for net, points in drains.items()}
        base = max(heights.values()) + 1.2
        for device in switches:
            self.place(device, SWITCH_X, base, terminals, "right")
        column = min(p.x for points in drains.values() for p in points)
        for net, tx, ty, gate in terminals:
            if gate or net not in heights:
                self.tracks.append((net, ty, tx, tx))
                continue
            self.leaf.via(tx, ty, "Metal1", "Metal2")
            self.leaf.strap("Metal2", [(tx, ty), (tx, heights[net])], STUB_WIDTH)
            self.leaf.via(tx, heights[net], "Metal1", "Metal2")
            self.tracks.append((net, heights[net], tx, column))
        return top_tie + STRIP / 2

    # CAPACITORS
    def capacitors(self, capacitors, y, heights, labels):
        """MIMs in a row above the channel in heights, each plate brought down outside the MIM."""
        landing = y + 1.0
        bottom = landing + 2.6
        pitch = 1.2 + MIM_GAP
        # The first MIM stands left of the rows, above the spines, which end
        # below its channel.
        x = max(0.5, self.left - capacitors[0]["w"] - pitch)
        ends = {}
        for cap in capacitors:
            shapes = self.leaf.cmim(cap, x, bottom)
            # The top plate leaves on TopMetal1 at the end nearest the spines
            # and the bottom plate on a Metal5 tab at the far end, so that
            # neither crosses the other's stack.
            drops = {0: (x + 2.0, "TopMetal1", shapes["plus"].bottom, 1.64),
                     1: (x + cap["w"] - 2.0, "Metal5", shapes["minus"].bottom, 0.8)}
            for index, (plate_x, metal, edge, width) in drops.items():
                net = cap["nets"][index]
                if net in labels:
                    self.leaf.port(net, metal, x + 1.0, bottom + cap["l"] / 2)
                    self.ported.add(net)
                    continue
                self.leaf.strap(metal, [(plate_x, edge), (plate_x, landing)], width)
                self.leaf.via(plate_x, landing, "Metal2", metal)
                self.leaf.strap("Metal2", [(plate_x, landing), (plate_x, heights[net])], 0.3)
                self.leaf.via(plate_x, heights[net], "Metal1", "Metal2")
                ends.setdefault((net, heights[net]), []).append(plate_x)
            self.right = max(self.right, x + cap["w"] + 0.6)
            x = max(x + cap["w"] + pitch, self.left)
        self.close(ends)
        return bottom + max(c["l"] for c in capacitors) + 0.6

    # SPINES AND PORTS
    def join(self):
        """Tracks of one net at one height become one."""
        joined = {}
        for net, y, left, right in self.tracks:
            span = joined.setdefault((net, y), [left, right])
            span[0], span[1] = min(span[0], left), max(span[1], right)
        self.tracks = [(net, y, left, right) for (net, y), (left, right) in joined.items()]

    def spines(self):
        """Nets on more than one track, a pin on a single track is labelled there."""
        self.join()
        counts = {}
        for net, *_ in self.tracks + [("vss" if kind == "p" else "vdd",) for kind, _ in self.strips]:
            counts[net] = counts.get(net, 0) + 1
        spined = [n for n in counts if n not in RANGE and counts[n] > 1]
        return sorted(spined, key=lambda n: SPINE_ORDER.index(n) if n in SPINE_ORDER else -1)

    def finish(self, pins):
        edge = self.right + 2.0
        self.join()
        for kind, y in self.strips:
            self.leaf.tap(kind, SWITCH_X - 0.5, y, edge, y + STRIP)
            self.tracks.append(("vss" if kind == "p" else "vdd", y + STRIP / 2, SWITCH_X, SWITCH_X))
        order = self.spines()
        slots = {n: self.spine_x + i * SPINE_PITCH for i, n in enumerate(order)}
        labelled = set(slots) | self.ported | set(RANGE)
        assert not slots or max(slots.values()) < self.left - 0.5, "more spines than the room beside the rows"
        for net, y, left, right in self.tracks:
            if net in RANGE:
                left = 0.15
                self.leaf.port(net, "Metal1", 0.3, y, 0.3)
            elif net in slots:
                left = min(left, slots[net])
                right = max(right, slots[net])
                self.leaf.via(slots[net], y, "Metal1", "Metal2")
            self.leaf.box("Metal1", left - 0.15, y - TRACK_WIDTH / 2, right + 0.15, y + TRACK_WIDTH / 2)
            if net in pins and net not in labelled:
                self.leaf.port(net, "Metal1", left, y, 0.3)
                labelled.add(net)
        # A spine stops at its lowest track and carries its port there
        for net, x in slots.items():
            heights = [t[1] for t in self.tracks if t[0] == net]
            self.leaf.strap("Metal2", [(x, min(heights)), (x, max(heights))], SPINE_WIDTH)
            if net in pins:
                self.leaf.port(net, "Metal2", x, min(heights) + 0.3, 0.3)
        # Pins that no device uses get a stub at the bottom edge
        for index, net in enumerate(n for n in pins if n not in labelled):
            x = SWITCH_X + index * SPINE_PITCH
            self.leaf.strap("Metal2", [(x, SPINE_WIDTH / 2), (x, 1.0 + SPINE_WIDTH / 2)], SPINE_WIDTH)
            self.leaf.port(net, "Metal2", x, 0.45, 0.3)


def build(plan, switch_width, spines):
    detector = Detector(switch_width, spines)
    # BLEED
    y = detector.stack(plan["bleed"], 0.5, plan["nmos_switches"])
    # SOURCES
    y += WELL_SPACE
    well = y
    y, _ = detector.row(plan["sources"], y, ("n", "vdd"), ("n", "vdd"), plan["pmos_switches"])
    detector.leaf.box("NWell", SWITCH_X - 1.0, well - 0.31, detector.right + 2.31, y + 0.31)
    # CLAMP AND SERIES, MIMS ON ITS UPPER CHANNEL
    plates = {c["nets"][i] for c in plan["capacitors"] for i in (0, 1)} - set(plan["labels"])
    y, heights = detector.row(plan["clamp_series"], y + WELL_SPACE, ("p", "vss"), ("p", "vss"), plates=plates)
    detector.capacitors(plan["capacitors"], y, heights, plan["labels"])
    return detector


def draw():
    devices = read_devices(NAME)
    pins = read_ports(NAME)
    # The hold MIM comes first and stands beside the hold spine
    capacitors = [d for d in devices if d["model"] == "cap_cmim"]
    capacitors.sort(key=lambda d: (d["nets"][0] != "hold", inner(d["nets"][0])))
    switches = [d for d in devices if d["model"] != "cap_cmim" and d["nets"][1] in RANGE]
    pmos = [d for d in devices if d["model"].endswith("pmos") and d not in switches]
    nmos = [d for d in devices if d["model"].endswith("nmos") and d not in switches]

    # The replica sources and their 9-unit sections are copies of the bias
    # master's PMOS unit at its pitch, between two dummies, so that a source
    # tracks the master. The single units come first, by their drains' spines.
    sources = [d for d in pmos if d["l"] == PMOS_UNIT["l"] and abs(d["w"] / d.get("ng", 1) - PMOS_UNIT["w"]) < 1e-6]
    sources.sort(key=lambda d: (d.get("ng", 1), inner(d["nets"][0])))
    source_row = [dummy("vdd")] + [u for d in sources for u in units(d, PMOS_UNIT["w"])] + [dummy("vdd")]
    source_row += [d for d in pmos if d not in sources]

    # replica beside its device, a group a gate net
    groups = {}
    for d in nmos:
        if d["l"] < LONG:
            groups.setdefault(d["nets"][1], []).append(d)
    clamp_series = [d for gate in sorted(groups, key=inner) for d in groups[gate]]

    # bleed units one a row, hold's units on top, nearest the rows above
    bleed = [u for d in nmos if d["l"] >= LONG for u in units(d, d["w"] / d.get("ng", 1))]
    bleed.sort(key=lambda u: -inner(u["nets"][0]))

    # port on a plate that is all its net touches
    touched = {}
    for d in devices:
        for net in d["nets"][:2 if d in capacitors else 3]:
            touched[net] = touched.get(net, 0) + 1
    labels = [n for n in pins if touched.get(n) == 1 and n not in RANGE]

    # switch with the innermost drain nearest the spines
    switches.sort(key=lambda d: -inner(d["nets"][0]))
    plan = {
        "bleed": bleed,
        "sources": source_row,
        "clamp_series": clamp_series,
        "capacitors": capacitors,
        "labels": labels,
        "pmos_switches": [d for d in switches if d["model"].endswith("pmos")],
        "nmos_switches": [d for d in switches if d["model"].endswith("nmos")],
    }
    width = max(sum(d["l"] + 0.68 + GAP for d in plan[key]) for key in ("pmos_switches", "nmos_switches"))

    # The spines set where the rows start, so a first pass counts them
    spines = len(build(plan, width, len(SPINE_ORDER)).spines())
    detector = build(plan, width, spines)
    detector.finish(pins)
    detector.leaf.write()


draw()
