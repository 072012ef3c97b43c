import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "ip", "uluwa_preamp.sp")
OUTPUT = os.path.join(ROOT, "build", "layout", "uluwa_preamp.gds")

PORTS = ["vdd", "vss", "inp", "inn", "out", "fast", "fast_b", "nbias", "ncasc", "pbias", "pcasc"]

# Static nets. Their spines run the whole height, and all but the range
# lines serve as shield tracks between signal tracks.
QUIET = ["vss", "vdd", "nbias", "ncasc", "pbias", "pcasc", "fast", "fast_b"]
SUPPLIES = ["vss", "vdd"]

# The range lines move on a range change, so they never shield an input
RANGE = ["fast", "fast_b"]
INPUTS = ["inp", "inn"]

# A track that only shields. It joins the supply spine nearest before the
# two tracks that it separates, whichever supply that is.
SHIELD = "shield"

# Nodes where a femtofarad costs delay, kept short and apart
SENSITIVE = ["top_left", "bottom_right", "mirror", "inp", "top_right", "bottom_left", "out", "inn",
             "top_left_mid_sw", "fold_bias", "top_right_mid_sw"]

# Matched nets, whose tracks swap places in about half the channels
PARTNER = {"top_left": "top_right", "top_left_mid_sw": "top_right_mid_sw", "bottom_left": "bottom_right"}
PARTNER.update({b: a for a, b in list(PARTNER.items())})

# Spines beside the core, from the outside in. Each sensitive spine has a
# supply spine on either side, and every net that the core matches has its
# twin next to it, so a third net's tracks cross both or neither. The right
# net of each pair lies outside. The other way round, each left net came out
# 1 to 3 fF heavier than its twin.
SPINE_ZONE = ["inp", "inn", "out", "fold_bias", "mirror", "bottom_right", "bottom_left",
              "top_right_mid_sw", "top_left_mid_sw", "top_right", "top_left"]

# The sinks take their gate from the top channel, which also holds their
# drains, so the mirror line does not run down to the bottom of the core.
# The PMOS switches take theirs from above too, which keeps fast_b out of
# the channel where the input spines end.
GATE_TOP = {"sink_left", "sink_right", "ip1_switch", "ip2_switch", "ip3_switch", "top_left_switch",
            "top_right_switch"}

# The clamp is drawn with out on its drain side, so that out joins the fold
# devices' track above the tier. LVS accepts source and drain either way.
REVERSED = {"clamp_out"}

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)

# PITCHES
GRID = 0.005
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.2
STUB_WIDTH = 0.2
SPINE_PITCH = 1.0
ZONE_PITCH = 1.5
SPINE_WIDTH = 0.2
UNIT_SPACE = 0.2
TAP_WIDTH = 1.0
TAP_COLUMN_PITCH = 34.0
TAP_GAP = 0.5


def snap(value):
    return round(value / GRID) * GRID


# SCHEMATIC
def read_devices(path):
    devices = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 6 or not fields[0].startswith("x") or not fields[5].startswith("sg13_lv_"):
                continue
            params = dict(re.findall(r"(\w+)=([^\s]+)", line))
            # Bodies go to the ring and the well, so each must sit on its rail
            assert fields[4] == ("vss" if fields[5] == "sg13_lv_nmos" else "vdd"), fields[0]
            devices[fields[0][1:]] = {
                "drain": fields[1], "gate": fields[2], "source": fields[3],
                "w": float(params["w"].rstrip("u")), "l": float(params["l"].rstrip("u")),
                "ng": int(params.get("ng", "1")),
            }
    return devices


DEVICES = read_devices(SCHEMATIC)

# Single-finger devices that are split in two for a common centroid. The
# half-width fingers of the stealing pairs shift their threshold, which
# costs about two points of gm flatness at the slow corner.
SPLIT = {"mn5": 2, "mn6": 2, "mp5": 2, "mp6": 2, "sink_left": 2, "sink_right": 2}


def units_of(name):
    return SPLIT.get(name, DEVICES[name]["ng"])


# PATTERNS
def sections(small, large):
    """Interleave the 1-unit and 9-unit sections of one tail on a shared centroid."""
    count_small = units_of(small)
    count_large = units_of(large)
    total = count_small + count_large
    pairs = count_small // 2
    odd = count_small % 2
    length = total + (1 if odd and pairs else 0)
    half = length // 2
    places = []
    for k in range(pairs):
        left = int((k + 0.5) * half / pairs)
        places += [left, length - 1 - left]
    row = [None] * length
    if odd and pairs:
        # The odd unit sits one place right of the centre and the innermost
        # left unit one place further out, so a dummy holds the centre.
        center = length // 2
        inner = max(p for p in places if p < center)
        places[places.index(inner)] = inner - 1
        places.append(center + 1)
        row[center] = "dummy"
    elif odd:
        places.append(total // 2)
    for place in places:
        row[place] = small
    return [large if item is None else item for item in row]


def cross(pattern, names):
    """ABBA-style row from a letter pattern, one letter a unit."""
    return [names[letter] for letter in pattern]


def check_centroids(row, groups):
    centroids = []
    for group in groups:
        places = [i for i, item in enumerate(row) if item == group]
        centroids.append(sum(places) / len(places))
    assert max(centroids) - min(centroids) < 1e-9, (groups, centroids)


# TIERS
# Each tier is one row of rotated units, gate length running vertically.
# The top sources fill two tiers, the second the point reflection of the
# first, so every section of both sides has its centroid at the array centre.
def top_source_row():
    first = []
    small_places = {20 * k + 4 for k in range(5)} | {20 * k + 15 for k in range(5)}
    for i in range(100):
        side = "left" if i % 2 == 0 else "right"
        if i in small_places:
            first.append("top_" + side)
        else:
            first.append("top_" + side + "_sw")
    assert 2 * first.count("top_left") == units_of("top_left")
    assert 2 * first.count("top_left_sw") == units_of("top_left_sw")
    return first


def build_tiers():
    tails_n = []
    for small, large in [("in1", "in1_sw"), ("in2", "in2_sw"), ("in3", "in3_sw")]:
        row = sections(small, large)
        check_centroids(row, [small, large])
        tails_n += row + ["dummy"]
    sinks = cross("ABBA", {"A": "sink_left", "B": "sink_right"})
    fold_sink = ["fold_bias_sink_sw", "fold_bias_sink", "fold_bias_sink_sw", "fold_bias_sink_sw"]
    long_n = ["dummy"] + sinks + ["dummy"] + fold_sink + ["dummy"] + tails_n

    cascodes_n = []
    for small, large in [("in2_casc", "in2_casc_sw"), ("in3_casc", "in3_casc_sw")]:
        row = sections(small, large)
        check_centroids(row, [small, large])
        cascodes_n += row + ["dummy"]
    pairs_n = cross("ABCDDCBA", {"A": "mn1", "B": "mn2", "C": "mn3", "D": "mn4"})
    check_centroids(pairs_n, ["mn1", "mn2", "mn3", "mn4"])
    stealing_n = cross("ABBA", {"A": "mn5", "B": "mn6"})
    mirror_n = cross("ABBA", {"A": "casc_left", "B": "casc_right"})
    switches_n = ["in1_switch", "in2_switch", "in3_switch", "fold_bias_switch"]
    # The pairs come first, so no mirror or fast stub crosses an input track
    short_n = (["dummy"] + pairs_n + ["dummy"] + stealing_n + ["dummy"] + mirror_n + ["dummy"]
               + switches_n + ["dummy"] + ["fold_bias_casc_sw"] * 3 + ["dummy"] + cascodes_n)

    # IP1 rides on the top-source tiers, half in each, and keeps their point
    # symmetry, which leaves the three PMOS tiers of 5 um units equally long.
    ip1 = sections("ip1", "ip1_sw")
    check_centroids(ip1, ["ip1", "ip1_sw"])
    first = top_source_row()
    top_a = ["dummy"] + first + ["dummy"] + ip1[:20] + ["dummy"]
    top_b = list(reversed(top_a))
    check_centroids(top_a + top_b, ["top_left", "top_left_sw", "top_right", "top_right_sw", "ip1", "ip1_sw"])

    tails_p = []
    for small, large in [("ip2", "ip2_sw"), ("ip3", "ip3_sw")]:
        row = sections(small, large)
        check_centroids(row, [small, large])
        tails_p += row + ["dummy"]
    tail_tier = ["dummy"] + tails_p + ["fold_bias_top", "dummy"]

    casc_p = []
    row = sections("ip2_casc", "ip2_casc_sw")
    check_centroids(row, ["ip2_casc", "ip2_casc_sw"])
    casc_p += row + ["dummy"]
    fold = cross("ABBAABBA", {"A": "fold_left", "B": "fold_right"})
    check_centroids(fold, ["fold_left", "fold_right"])
    # The clamp sits before the fold devices, on the out track they use
    casc_tier = ["dummy", "clamp_out", "dummy"] + fold + ["dummy"] + ["fold_bias"] * 10 + ["dummy"] + casc_p

    row = sections("ip3_casc", "ip3_casc_sw")
    check_centroids(row, ["ip3_casc", "ip3_casc_sw"])
    pairs_p = cross("ABCDDCBA", {"A": "mp1", "B": "mp2", "C": "mp3", "D": "mp4"})
    stealing_p = cross("ABBA", {"A": "mp5", "B": "mp6"})
    for group in (pairs_p, stealing_p, stealing_n, mirror_n, sinks):
        check_centroids(group, sorted(set(group)))
    switches_p = ["ip1_switch", "ip2_switch", "ip3_switch", "top_left_switch", "top_right_switch"]
    # The switches come first, so that fast_b and the switch nets stop short
    catch = ["catch_left", "catch_right"]
    short_p = (["dummy"] + switches_p + ["dummy"] + pairs_p + ["dummy"] + stealing_p + ["dummy"]
               + catch + ["dummy"] + row + ["dummy"])

    # Channels whose matched tracks swap places. Over all channels each net
    # of a pair then lies nearer the units about as often as its twin.
    # The NMOS tiers get tie columns. The shielded channels of the PMOS short
    # tier left its pairs 19.4 um from a tie (LU.a allows 20), and a column
    # would cut a matched group, so a tie strip runs above the units instead.
    nmos = [("n", long_n, "columns", set()), ("n", short_n, "columns", {"top"})]
    pmos = [("p", short_p, "strip", {"top"}), ("p", casc_tier, None, set()), ("p", top_a, None, set()),
            ("p", top_b, None, {"top"}), ("p", tail_tier, None, set())]
    return nmos, pmos


def shape(name):
    d = DEVICES[name]
    return snap(d["w"] / units_of(name)), d["l"], name in GATE_TOP


def with_dummies(row):
    """Name the unit that each dummy copies, doubling a dummy between two shapes."""
    # A dummy takes the shape of the unit beside it, so each end unit of a
    # matched group sees the same neighbour as the other end.
    result = []
    for i, name in enumerate(row):
        if name != "dummy":
            result.append(name)
            continue
        sides = [row[j] for j in (i - 1, i + 1) if 0 <= j < len(row) and row[j] != "dummy"]
        assert sides, "dummy without a unit beside it"
        if len(sides) == 2 and shape(sides[0]) != shape(sides[1]):
            result += ["dummy:" + sides[0], "dummy:" + sides[1]]
        else:
            result.append("dummy:" + sides[0])
    return result


# DRAWING
class Drawer:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("uluwa_preamp")
        self.layers = {}
        self.units = {}
        self.tracks = []  # net, y, left end, right end
        self.spine_points = {}  # net to its via heights
        self.spine_xs = {}  # net to its spine positions

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(spec[0], spec[1])
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1, cell=None):
        target = cell or self.top
        target.shapes(self.layer(spec)).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, spec, x, y, size, cell=None):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    # UNITS
    def unit(self, kind, width, length, gate_top=False):
        key = (kind, width, length, gate_top)
        if key in self.units:
            return self.units[key]
        pcell = self.layout.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev",
                                        {"w": "%gu" % width, "l": "%gu" % length, "ng": 1})
        if pcell is None:
            sys.exit("preamp: the SG13_dev PCells are not loaded (set KLAYOUT_PATH)")
        cell = self.layout.create_cell("unit_%s_%s_%s%s" % (kind, ("%g" % width).replace(".", "p"),
                                                            ("%g" % length).replace(".", "p"),
                                                            "_gate_top" if gate_top else ""))
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
        stripes = sorted((s.shape().dbbox().transformed(s.dtrans())
                          for s in pcell.begin_shapes_rec(self.layer(METAL1))), key=lambda b: b.left)
        poly = db.DBox()
        for s in pcell.begin_shapes_rec(self.layer(POLY)):
            poly += s.shape().dbbox().transformed(s.dtrans())
        source, drain = stripes[0], stripes[-1]
        terminals = {}
        for name, stripe in (("bottom", source), ("top", drain)):
            x, y = stripe.center().x, stripe.center().y
            self.square(METAL1, x, y, 0.31, cell)
            self.square(VIA1, x, y, 0.19, cell)
            terminals[name] = (x, y)
        # Gate contact below the poly end, kept clear of the source or drain pad
        gx, gy = (poly.right - 0.35 if gate_top else poly.left + 0.35), -0.33
        self.box(POLY, gx - 0.15, gy - 0.15, gx + 0.15, poly.bottom, cell)
        self.square(CONT, gx, gy, 0.16, cell)
        self.square(METAL1, gx, gy, 0.31, cell)
        self.square(VIA1, gx, gy, 0.19, cell)
        terminals["gate"] = (gx, gy)
        core = db.DBox()
        for spec in (ACTIV, POLY, METAL1):
            for s in cell.begin_shapes_rec(self.layer(spec)):
                core += s.shape().dbbox().transformed(s.dtrans())
        info = {"cell": cell, "core": core, "terminals": terminals}
        self.units[key] = info
        return info

    # TAPS
    def tap(self, kind, x0, y0, x1, y1, inset=0.0):
        # Where strips meet, the PCells stop short and bare diffusion and
        # Metal1 close the gap, because abutting PCells put their contacts
        # and Metal1 ends too close together.
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(METAL1, x0, y0, x1, y1)
        if kind == "p":
            self.box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
            self.box(SUBSTRATE, x0, y0, x1, y1)
        if x1 - x0 >= y1 - y0:
            x0, x1 = x0 + inset, x1 - inset
        else:
            y0, y1 = y0 + inset, y1 - inset
        params = {"w": "%gu" % snap(x1 - x0), "l": "%gu" % snap(y1 - y0)}
        tie = self.layout.create_cell("ptap1" if kind == "p" else "ntap1", "SG13_dev", params)
        self.top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(snap(x0), snap(y0)))))

    def stack_to_metal3(self, x, y):
        self.square(VIA1, x, y, 0.19)
        self.square(METAL2, x, y, 0.4)
        self.square(VIA2, x, y, 0.19)
        self.square(METAL3, x, y, 0.4)


def draw():
    drawer = Drawer()
    nmos, pmos = build_tiers()
    # SPINES
    # The range lines lie outermost and the other static lines next, so that
    # no input track passes under them. Sensitive spines sit next to the core.
    assert set(SPINE_ZONE) == set(SENSITIVE)
    nets = sorted({d[k] for d in DEVICES.values() for k in ("drain", "gate", "source")} | set(PORTS))
    middle = [n for n in nets if n not in QUIET and n not in SENSITIVE]
    spines = RANGE + [n for n in QUIET if n not in RANGE + SUPPLIES] + middle
    positions = [i * SPINE_PITCH for i in range(len(spines))]
    for i, net in enumerate(SPINE_ZONE):
        spines += [SUPPLIES[i % 2], net]
    # Supply tracks join the last two spines, so they cross no signal spine
    spines += [SUPPLIES[len(SPINE_ZONE) % 2], SUPPLIES[(len(SPINE_ZONE) + 1) % 2]]
    while len(positions) < len(spines):
        positions.append(positions[-1] + ZONE_PITCH)
    spine_xs = {}
    for x, net in zip(positions, spines):
        spine_xs.setdefault(net, []).append(x)
    spine_x = {net: max(xs) for net, xs in spine_xs.items()}
    drawer.spine_xs = spine_xs
    region_x0 = positions[-1] + SPINE_PITCH + 2.0

    # FLOORPLAN
    y = 0.0
    regions = []
    for kind, tiers in (("n", nmos), ("p", pmos)):
        ring_y0 = y
        tier_records = []
        y += TAP_WIDTH + TAP_GAP
        for index, (tier_kind, row, ties, swapped) in enumerate(tiers):
            record = place_tier(drawer, tier_kind, row, region_x0 + TAP_WIDTH + 1.0, y, ties, swapped)
            tier_records.append(record)
            y = record["y1"] + TAP_GAP
            if index < len(tiers) - 1:
                record["strip"] = y
                y += TAP_WIDTH + TAP_GAP
        ring_y1 = y + TAP_WIDTH
        regions.append((kind, ring_y0, ring_y1, tier_records))
        y = ring_y1 + 3.0
    region_x1 = max(max(r["x1"] for r in recs) for _, _, _, recs in regions) + 1.0

    # RINGS AND STRIPS
    for kind, ring_y0, ring_y1, records in regions:
        net = "vss" if kind == "n" else "vdd"
        tie = "p" if kind == "n" else "n"
        x0, x1 = region_x0, region_x1 + TAP_WIDTH
        drawer.tap(tie, x0, ring_y0, x1, ring_y0 + TAP_WIDTH)
        drawer.tap(tie, x0, ring_y1 - TAP_WIDTH, x1, ring_y1)
        drawer.tap(tie, x0, ring_y0 + TAP_WIDTH, x0 + TAP_WIDTH, ring_y1 - TAP_WIDTH, 0.4)
        drawer.tap(tie, x1 - TAP_WIDTH, ring_y0 + TAP_WIDTH, x1, ring_y1 - TAP_WIDTH, 0.4)
        straps = [ring_y0 + TAP_WIDTH / 2, ring_y1 - TAP_WIDTH / 2]
        for record in records:
            for key in ("strip", "inner_strip"):
                if key in record:
                    strip = record[key]
                    drawer.tap(tie, x0 + TAP_WIDTH, strip, x1 - TAP_WIDTH, strip + TAP_WIDTH, 0.4)
                    straps.append(strip + TAP_WIDTH / 2)
            # Columns across the NMOS tiers keep every point of an 80 um
            # channel, and of the tiers between wide channels, within LU.b
            # reach of a tie.
            for cx in record["columns"]:
                drawer.tap(tie, cx - TAP_WIDTH / 2, record["y0"] - TAP_GAP, cx + TAP_WIDTH / 2,
                           record["y1"] + TAP_GAP, 0.4)
        for sy in straps:
            drawer.stack_to_metal3(x0 + TAP_WIDTH / 2, sy)
            drawer.box(METAL3, min(spine_xs[net]) - 0.15, sy - 0.2, x0 + TAP_WIDTH / 2, sy + 0.2)
            for x in spine_xs[net]:
                drawer.square(VIA3, x, sy, 0.19)
            drawer.spine_points.setdefault(net, []).append(sy)
        if kind == "p":
            drawer.box(NWELL, x0 - 0.5, ring_y0 - 0.5, x1 + 0.5, ring_y1 + 0.5)

    # TRACKS AND SPINES
    for net, ty, tx0, tx1 in drawer.tracks:
        drawer.box(METAL3, tx0 - 0.15, ty - TRACK_WIDTH / 2, tx1 + 0.15, ty + TRACK_WIDTH / 2)
        drawer.square(VIA3, tx0, ty, 0.19)
        drawer.spine_points.setdefault(net, []).append(ty)
    # Static spines run the whole height, so that they shield wherever a
    # signal spine runs beside them.
    half = SPINE_WIDTH / 2
    every = [y for points in drawer.spine_points.values() for y in points]
    bottom, top = min(every) - 0.15, max(every) + 0.15
    for x, net in zip(positions, spines):
        if net in QUIET:
            low, high = bottom, top
        else:
            points = drawer.spine_points[net]
            low = min(points) - 0.15
            high = max(max(points) + 0.15, low + 1.2)
        drawer.box(METAL4, x - half, low, x + half, high)
        if net in PORTS and x == spine_x[net]:
            drawer.box(METAL4_PIN, x - half, low, x + half, low + 1.0)
            drawer.top.shapes(drawer.layer(METAL4_TEXT)).insert(
                db.DText(net, db.DTrans(db.DVector(x, low + 0.5))))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawer.layout.write(OUTPUT)
    print("preamp: wrote %s" % OUTPUT)


def channel_order(nets, stubs, supply, swapped):
    """Track order from the units outward, static tracks between signal tracks."""
    # Sensitive nets come nearest the units, those with most stubs first,
    # because stub length costs more than track order. The 9-unit drains of
    # the top sources have 45 stubs a tier. A swapped channel ranks each
    # matched net as its twin.
    def rank(net):
        twin = PARTNER.get(net, net) if swapped else net
        return (net not in SENSITIVE, -stubs[net], SENSITIVE.index(twin) if twin in SENSITIVE else 0)

    signal = sorted((n for n in nets if n not in QUIET), key=rank)
    # The tier's supply comes first, so that the dummies' stubs stay short
    quiet = sorted((n for n in nets if n in QUIET and n not in RANGE), key=lambda n: n != supply)
    ranges = [n for n in nets if n in RANGE]
    order = []
    for net in signal:
        if order:
            if quiet and quiet[0] == supply:
                order.append(quiet.pop(0))
            elif net in INPUTS or order[-1] in INPUTS:
                order.append(SHIELD)
            elif quiet:
                order.append(quiet.pop(0))
            elif net in SENSITIVE or order[-1] in SENSITIVE:
                order.append(SHIELD)
        order.append(net)
    if order and order[-1] in SENSITIVE and not quiet:
        quiet.append(SHIELD)
    order += quiet
    # Range tracks lie outermost. The input spines run from the channel
    # below the NMOS pairs to the one below the PMOS pairs, so a range track
    # there passes under neither, and fast_b has no track there at all.
    if ranges and order and order[-1] in SENSITIVE:
        order.append(SHIELD)
    return order + ranges


def place_tier(drawer, kind, row, x_start, y_start, ties, swapped):
    supply = "vss" if kind == "n" else "vdd"
    row = with_dummies(row)

    def template_of(name):
        return name.split(":", 1)[1] if name.startswith("dummy:") else name

    def nets_of(name):
        if name.startswith("dummy:"):
            return {"bottom": supply, "gate": supply, "top": supply}
        d = DEVICES[name]
        if name in REVERSED:
            return {"bottom": d["drain"], "gate": d["gate"], "top": d["source"]}
        return {"bottom": d["source"], "gate": d["gate"], "top": d["drain"]}

    def gate_side(name):
        return "top" if template_of(name) in GATE_TOP else "bottom"

    channels = {"bottom": [], "top": []}
    stubs = {"bottom": {}, "top": {}}
    for name in row:
        n = nets_of(name)
        for key, side in (("bottom", "bottom"), ("gate", gate_side(name)), ("top", "top")):
            if n[key] not in channels[side]:
                channels[side].append(n[key])
            stubs[side][n[key]] = stubs[side].get(n[key], 0) + 1
    for side in channels:
        channels[side] = channel_order(channels[side], stubs[side], supply, side in swapped)
    y_bottom = y_start + TRACK_WIDTH / 2 + (len(channels["bottom"]) - 1) * TRACK_PITCH + 0.5

    # Units are rotated a quarter turn, so the source end sits at the bottom
    # and the gate contact on the right.
    units = [drawer.unit(kind, *shape(template_of(name))) for name in row]
    height = max(u["core"].right - u["core"].left for u in units)

    def raised(name):
        # A unit shorter than its tier whose source is a supply sits at the
        # top, so that its long stub is the supply's. The sinks' gate and
        # drain stubs ran 40 um side by side before.
        template = template_of(name)
        return nets_of(template)["bottom"] in SUPPLIES

    placed = []
    x = x_start
    column_xs = []
    next_column = x_start + TAP_COLUMN_PITCH / 2 if ties == "columns" else None
    for name, unit in zip(row, units):
        core = unit["core"]
        if next_column is not None and x + (core.top - core.bottom) > next_column - TAP_WIDTH / 2 - 0.6:
            column_xs.append(next_column)
            x = next_column + TAP_WIDTH / 2 + 0.6
            next_column += TAP_COLUMN_PITCH
        lift = height - (core.right - core.left) if raised(name) else 0.0
        trans = db.DCplxTrans(1.0, 90.0, False, db.DVector(x + core.top, y_bottom + lift - core.left))
        drawer.top.insert(db.DCellInstArray(unit["cell"].cell_index(), trans))
        placed.append({"name": name, "trans": trans, "unit": unit})
        x += (core.top - core.bottom) + UNIT_SPACE
    x_end = x - UNIT_SPACE

    # The drain stubs cross a tie strip above the units on Metal2
    inner_strip = y_bottom + height + 0.9 if ties == "strip" else None
    top_base = y_bottom + height + 0.5 + (TAP_WIDTH + 0.9 if ties == "strip" else 0.0)

    # Stubs join the track of their net nearest the units
    track_y = {
        "bottom": [y_bottom - 0.5 - i * TRACK_PITCH for i in range(len(channels["bottom"]))],
        "top": [top_base + i * TRACK_PITCH for i in range(len(channels["top"]))],
    }
    reach = {side: [0.0] * len(channels[side]) for side in channels}
    for p in placed:
        n = nets_of(p["name"])
        for key in ("bottom", "gate", "top"):
            local = p["unit"]["terminals"][key]
            point = p["trans"] * db.DPoint(*local)
            side = "top" if key == "top" or (key == "gate" and gate_side(p["name"]) == "top") else "bottom"
            index = channels[side].index(n[key])
            ty = track_y[side][index]
            if side == "top":
                drawer.box(METAL2, point.x - STUB_WIDTH / 2, point.y - 0.145, point.x + STUB_WIDTH / 2, ty + 0.145)
            else:
                drawer.box(METAL2, point.x - STUB_WIDTH / 2, ty - 0.145, point.x + STUB_WIDTH / 2, point.y + 0.145)
            reach[side][index] = max(reach[side][index], point.x)
            drawer.square(VIA2, point.x, ty, 0.19)
    spines = drawer.spine_xs
    for side, order in channels.items():
        for i, net in enumerate(order):
            x0, x1 = max(spines[net]) if net in spines else None, reach[side][i]
            # A static track runs wherever both signal tracks beside it run,
            # from the nearest suitable supply spine before them.
            if net in SUPPLIES + [SHIELD] + [n for n in QUIET if n not in RANGE]:
                beside = [j for j in (i - 1, i + 1) if 0 <= j < len(order)
                          and order[j] not in QUIET + [SHIELD]]
                if beside:
                    x1 = max([x1] + [reach[side][j] for j in beside])
                if beside and net in SUPPLIES + [SHIELD]:
                    start = max(max(spines[order[j]]) for j in beside)
                    nets = SUPPLIES if net == SHIELD else [net]
                    before = [(x, n) for n in nets for x in spines[n] if x <= start]
                    x0, net = max(before) if before else min((x, n) for n in nets for x in spines[n])
                elif net == SHIELD:
                    continue
            drawer.tracks.append((net, track_y[side][i], x0, x1))
    if kind == "p":
        drawer.box(PSD, x_start - 0.3, y_bottom - 0.6, x_end + 0.3, y_bottom + height + 0.3)
    y0 = y_start
    y1 = top_base + (len(channels["top"]) - 1) * TRACK_PITCH + TRACK_WIDTH / 2
    record = {"x1": x_end, "y0": y0, "y1": y1, "columns": column_xs}
    if inner_strip is not None:
        record["inner_strip"] = inner_strip
    return record

draw()
