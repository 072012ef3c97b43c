import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from leaf import PMOS_UNIT, UNIT_PITCH, Leaf, read_devices, read_ports  # noqa: E402

CELL = "uluwa_bias"
NMOS_UNIT = {"model": "sg13_lv_nmos", "w": 0.15, "l": 80.0}
SUPPLIES = ["vss", "vdd"]

# The range lines join on the left edge and every other line on the right,
# so that no bias line runs beside them.
RANGE = ["fast", "fast_b"]

# PITCHES
STACK_PITCH = 1.4
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.2
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.4
STUB_HEIGHT = 0.26
DEVICE_GAP = 1.5
RANGE_GAP = 4.0
TAP_WIDTH = 1.0
TAP_GAP = 0.8
CHANNEL_MARGIN = 1.0


# NETLIST
def is_unit(device, unit):
    finger = device["w"] / device.get("ng", 1)
    return device["model"] == unit["model"] and abs(finger - unit["w"]) < 1e-6 and device["l"] == unit["l"]


def terminal_nets(device):
    drain, gate, source = device["nets"][:3]
    return {"source": source, "drain": drain, "gate": gate}


def mirrored(devices):
    """Units in an order that puts every device's centroid at the row centre."""
    counts = {d["name"]: d.get("ng", 1) for d in devices}
    halves = {name: count // 2 for name, count in counts.items()}
    total = sum(halves.values())
    placed = dict.fromkeys(counts, 0)
    half = []
    for index in range(total):
        # Device furthest behind an even spread
        name = max(halves, key=lambda n: halves[n] * (index + 1) / total - placed[n])
        placed[name] += 1
        half.append(name)
    middle = [name for name, count in counts.items() if count % 2]
    return half + middle + half[::-1]


def unit_device(template, name, nets):
    device = dict(template, name=name, ng=1)
    device["nets"] = [nets["drain"], nets["gate"], nets["source"]]
    return device


def main():
    devices = read_devices(CELL)
    ports = read_ports(CELL)
    mos = [d for d in devices if d["model"].startswith("sg13_lv_")]
    caps = [d for d in devices if d["model"] == "cap_cmim"]
    by_name = {d["name"]: d for d in mos}

    # ROWS
    # The NMOS units stack upwards, since an 80 um unit drawn in a row along
    # x would make the row 2 mm long. Each unit keeps the PCell's orientation.
    stack_units = [d for d in mos if is_unit(d, NMOS_UNIT)]
    row_units = [d for d in mos if is_unit(d, PMOS_UNIT)]
    others = [d for d in mos if d not in stack_units and d not in row_units]

    def ranged(device):
        return any(net in RANGE for net in device["nets"])

    def row_of(kind):
        chosen = [d for d in others if d["model"].endswith(kind)]
        return [d for d in chosen if ranged(d)], [d for d in chosen if not ranged(d)]

    stack = ["dummy"] + mirrored(stack_units) + ["dummy"]
    pmos_units = ["dummy"] + mirrored(row_units) + ["dummy"]
    nmos_range, nmos_rest = row_of("nmos")
    pmos_range, pmos_rest = row_of("pmos")

    # Channel nets, range tracks nearest the row
    def channel_nets(group, extra=()):
        nets = []
        for device in group:
            for net in device["nets"][:3]:
                if net not in nets:
                    nets.append(net)
        nets += [n for n in extra if n not in nets]
        rest = [n for n in nets if n not in SUPPLIES + RANGE]
        return rest + [n for n in SUPPLIES if n in nets] + [n for n in RANGE if n in nets]

    stack_sources = sorted({by_name[n]["nets"][2] for n in stack if n != "dummy"})
    nets_a = channel_nets(nmos_range + nmos_rest, stack_sources)
    nets_b = channel_nets(pmos_range + pmos_rest + [by_name[n] for n in pmos_units if n != "dummy"])

    leaf = Leaf(CELL)
    attach = {}  # spine to the heights where it is met
    stack_stubs = []  # net, side, height, terminal shape
    row_stubs = []  # channel, net, x, y

    # NMOS STACK
    y = TAP_WIDTH + TAP_GAP
    stack_y0 = y
    bottom_tap = (0.0, TAP_WIDTH)
    dummies = []
    right = 0.0
    for index, name in enumerate(stack):
        unit = unit_device(NMOS_UNIT, name, {"drain": "vss", "gate": "vss", "source": "vss"}
                           if name == "dummy" else terminal_nets(by_name[name]))
        terms = leaf.mos(unit, 0.0, y)
        source, drain, gate = terms["source"][0], terms["drain"][0], terms["gate"]
        right = max(right, drain.right)
        if name == "dummy":
            dummies.append((index, source, drain, gate))
        else:
            # Sources left, drains and gates right
            nets = terminal_nets(by_name[name])
            stack_stubs.append((nets["source"], "left", source.center().y, source))
            stack_stubs.append((nets["drain"], "right", drain.center().y, drain))
            stack_stubs.append((nets["gate"], "right", gate.center().y, gate))
        y += STACK_PITCH
    stack_top = y - STACK_PITCH + 0.86
    top_tap = (stack_top + TAP_GAP, stack_top + TAP_GAP + TAP_WIDTH)
    # Metal1 over the whole dummy shorts its terminals to the tie beside it
    for index, source, drain, gate in dummies:
        if index == 0:
            leaf.box("Metal1", source.left, bottom_tap[1] - 0.1, drain.right, gate.top)
        else:
            leaf.box("Metal1", source.left, source.bottom, drain.right, top_tap[0] + 0.1)

    # CHANNEL A AND NMOS ROW
    # Row terminals drop on Metal2 to Metal1 tracks below the row
    channel_a = top_tap[1] + CHANNEL_MARGIN
    tracks = {("a", net): channel_a + i * TRACK_PITCH for i, net in enumerate(nets_a)}
    row_n_y = channel_a + (len(nets_a) - 1) * TRACK_PITCH + CHANNEL_MARGIN + 0.2

    tops = {}

    def place_row(group, x, row_y, channel):
        for device in group:
            terms = leaf.mos(device, x, row_y)
            tops[channel] = max(tops.get(channel, row_y), terms["gate"].top)
            nets = terminal_nets(device)
            for key in ("source", "drain"):
                for stripe in terms[key]:
                    row_stubs.append((channel, nets[key], stripe.center().x, stripe.center().y))
            gate_x = (terms["source"][0].center().x + terms["drain"][0].center().x) / 2
            row_stubs.append((channel, nets["gate"], gate_x, terms["gate"].center().y))
            stripes = terms["source"] + terms["drain"]
            x = max(s.right for s in stripes) + DEVICE_GAP
        return x

    x = place_row(nmos_range, 0.0, row_n_y, "a")
    x = place_row(nmos_rest, x + RANGE_GAP - DEVICE_GAP if nmos_range else x, row_n_y, "a")
    right = max(right, x - DEVICE_GAP)

    # CHANNEL B AND PMOS ROW
    channel_b = tops["a"] + CHANNEL_MARGIN
    tracks.update({("b", net): channel_b + i * TRACK_PITCH for i, net in enumerate(nets_b)})
    row_p_y = channel_b + (len(nets_b) - 1) * TRACK_PITCH + CHANNEL_MARGIN + 0.3
    x = place_row(pmos_range, 0.0, row_p_y, "b")
    row_p_x0 = x + RANGE_GAP - DEVICE_GAP if pmos_range else 0.0
    # PMOS units at UNIT_PITCH
    dummy_fills = []
    for index, name in enumerate(pmos_units):
        ux = row_p_x0 + index * UNIT_PITCH
        if name == "dummy":
            unit = unit_device(PMOS_UNIT, name, {"drain": "vdd", "gate": "vdd", "source": "vdd"})
            terms = leaf.mos(unit, ux, row_p_y)
            tops["b"] = max(tops.get("b", row_p_y), terms["gate"].top)
            dummy_fills.append((terms["source"][0], terms["drain"][0]))
        else:
            unit = unit_device(PMOS_UNIT, name, terminal_nets(by_name[name]))
            place_row([unit], ux, row_p_y, "b")
    x = place_row(pmos_rest, row_p_x0 + len(pmos_units) * UNIT_PITCH, row_p_y, "b")
    right = max(right, x - DEVICE_GAP)
    ntap = (tops["b"] + 0.6, tops["b"] + 0.6 + TAP_WIDTH)
    for source, drain in dummy_fills:
        leaf.box("Metal1", source.left, source.bottom, drain.right, ntap[0] + 0.1)

    # SPINES
    # The MIM's two nets take the outer places, so that the MIM sits over
    # the spines and adds little width.
    cap_nets = [n for cap in caps for n in cap["nets"][:2]]
    used = {}
    for net, side, _, _ in stack_stubs:
        used.setdefault(net, set()).add("stack")
    for channel, net, _, _ in row_stubs:
        used.setdefault(net, set()).add(channel)
    for net in cap_nets + ports:
        used.setdefault(net, set()).add("port")
    used.setdefault("vss", set()).add("tie")
    used.setdefault("vdd", set()).add("tie")
    left_nets = [n for n in stack_sources if n not in RANGE] + [n for n in RANGE if n in used]
    right_nets = [n for n in used if n not in RANGE and (len(used[n]) > 1 or used[n] & {"stack", "port"})]
    right_nets = [n for n in right_nets if n not in cap_nets] + [n for n in cap_nets if n in right_nets]
    spine_x = {}
    for i, net in enumerate(left_nets):
        spine_x[(net, "left")] = -1.0 - i * SPINE_PITCH
    for i, net in enumerate(right_nets):
        spine_x[(net, "right")] = right + 1.5 + i * SPINE_PITCH

    def spines_of(net):
        return [key for key in spine_x if key[0] == net]

    # STACK STUBS
    for net, side, sy, shape in stack_stubs:
        key = (net, side)
        sx = spine_x[key]
        half = STUB_HEIGHT / 2
        if side == "left":
            leaf.box("Metal1", sx - 0.155, sy - half, shape.right, sy + half)
        else:
            leaf.box("Metal1", shape.left, sy - half, sx + 0.155, sy + half)
        leaf.via(sx, sy, "Metal1", "Metal2")
        attach.setdefault(key, []).append(sy)

    # ROW STUBS AND TRACKS
    extent = {}
    for channel, net, sx, sy in row_stubs:
        ty = tracks[(channel, net)]
        leaf.via(sx, sy, "Metal1", "Metal2")
        leaf.strap("Metal2", [(sx, sy), (sx, ty)], STUB_WIDTH)
        leaf.via(sx, ty, "Metal1", "Metal2")
        extent.setdefault((channel, net), []).append(sx)
    for net in stack_sources:
        extent.setdefault(("a", net), [])
    # Tracks out to their spines
    for (channel, net), xs in extent.items():
        ty = tracks[(channel, net)]
        for key in spines_of(net):
            xs.append(spine_x[key])
            leaf.via(spine_x[key], ty, "Metal1", "Metal2")
            attach.setdefault(key, []).append(ty)
        leaf.box("Metal1", min(xs) - 0.155, ty - TRACK_WIDTH / 2, max(xs) + 0.155, ty + TRACK_WIDTH / 2)

    # TIES
    tie_left = min(spine_x.values()) - 0.5 if left_nets else -1.0
    tie_right = max(spine_x.values()) + 0.5
    for y0, y1 in (bottom_tap, top_tap):
        leaf.tap("p", tie_left, y0, tie_right, y1)
        for key in spines_of("vss"):
            leaf.via(spine_x[key], (y0 + y1) / 2, "Metal1", "Metal2")
            attach.setdefault(key, []).append((y0 + y1) / 2)
    leaf.tap("n", -0.5, ntap[0], tie_right, ntap[1])
    # One well for the row and its tie
    leaf.box("NWell", -0.81, row_p_y - 0.31, tie_right + 0.31, ntap[1] + 0.31)
    for key in spines_of("vdd"):
        leaf.via(spine_x[key], sum(ntap) / 2, "Metal1", "Metal2")
        attach.setdefault(key, []).append(sum(ntap) / 2)

    # MIM
    # The top plate leaves upwards on TopMetal1 and the bottom plate
    # downwards on Metal5, each to a via stack on its net's spine outside
    # the plate, which keeps every via out from under the MIM.
    cap_y = stack_y0 + 2.0
    for cap in caps:
        plus, minus = cap["nets"][:2]
        plus_x, minus_x = spine_x[(plus, "right")], spine_x[(minus, "right")]
        cap_x = plus_x - cap["w"] / 2
        plates = leaf.cmim(cap, cap_x, cap_y)
        top_y = plates["minus"].top + 1.5
        leaf.via(plus_x, top_y, "Metal2", "TopMetal1")
        leaf.strap("TopMetal1", [(plus_x, plates["plus"].center().y), (plus_x, top_y)], 1.64)
        bottom_y = plates["minus"].bottom - 1.0
        leaf.via(minus_x, bottom_y, "Metal2", "Metal5")
        leaf.strap("Metal5", [(minus_x, plates["minus"].center().y), (minus_x, bottom_y)], 0.62)
        attach.setdefault((plus, "right"), []).append(top_y)
        attach.setdefault((minus, "right"), []).append(bottom_y)
        cap_y = top_y + 3.0

    # SPINE METAL AND PORTS
    for key, heights in attach.items():
        sx = spine_x[key]
        leaf.strap("Metal2", [(sx, min(heights)), (sx, max(heights))], SPINE_WIDTH)
    for net in ports:
        keys = spines_of(net)
        if not keys:
            sys.exit("bias: port %s reaches no spine" % net)
        key = keys[0]
        leaf.port(net, "Metal2", spine_x[key], max(attach[key]), SPINE_WIDTH)

    leaf.write()


main()
