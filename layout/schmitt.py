import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from leaf import Leaf, read_devices, read_ports  # noqa: E402

CELL = "uluwa_schmitt"

# Row order from the left. The devices on fast come last, so that fast
# leaves at the right edge, far from the input stacks. A device not named
# here joins the end of its row.
ORDER = ["mn1", "mn2", "mnf", "mno", "holdrelease", "wakecasc", "readyn3", "readyn2", "readyn1", "settleswitch",
         "mp1", "mp2", "mpf", "mpo", "holdpull", "readyp3", "readyp2", "readyp1", "settlereset"]

# Left spines, edge first
LEFT_SPINES = ["in", "vss", "out", "vdd", "mid"]

# Right edge spines, edge first. Nets of the long rows join them, and other
# nets get spines just right of the short rows to keep the timer tracks short.
RIGHT_EDGE = ["fast", "nbias", "ncasc"]

# Track order inside each group of a channel, unlisted nets before LAST.
# in and mid take the ends, and vdd, nbias and vss stand between the timer
# nets where a group holds them.
TRACK_ORDER = ["in", "fast", "settle", "vdd", "nbias", "settlefoot", "ncasc", "wake", "vss", "wakefoot", "ready"]
LAST = ["mid"]

# Long channels, one row each
LONG = 20.0

# GEOMETRY
TRACK_PITCH = 0.65
TRACK_WIDTH = 0.2
VIA_PAD = 0.31
METAL1_SPACE = 0.18
STUB_WIDTH = 0.16
SPINE_PITCH = 0.6
SPINE_WIDTH = 0.2
SPINE_GAP = 1.0
MARGIN = 0.6
DEVICE_GAP = 0.8
STRIP_HEIGHT = 0.6
STRIP_GAP = 0.5
STRIP_INSET = 0.7
NTAP_SIZE = 1.0
CAP_GAP = 2.0
CAP_CLEARANCE = 0.9
BOTTOM_TAB = 1.0
TOP_TAB = 1.64


def rank(name):
    return ORDER.index(name) if name in ORDER else len(ORDER)


# ROWS
def plan_rows(devices):
    mos = [d for d in devices if d["model"].startswith("sg13_lv_")]
    # Bodies on their rails
    for device in mos:
        body = "vdd" if device["model"].endswith("pmos") else "vss"
        if device["nets"][3] != body:
            sys.exit("schmitt: %s has its body on %s, not %s" % (device["name"], device["nets"][3], body))
    long_rows = [[d] for d in mos if d["model"].endswith("nmos") and d["l"] >= LONG]
    short_n = sorted([d for d in mos if d["model"].endswith("nmos") and d["l"] < LONG], key=lambda d: rank(d["name"]))
    short_p = sorted([d for d in mos if d["model"].endswith("pmos")], key=lambda d: rank(d["name"]))
    caps = [d for d in devices if d["model"] == "cap_cmim"]
    return long_rows + [short_n, short_p], caps


def channel_nets(rows, caps):
    """Per channel, the side each net's stubs come from: below, above or none."""
    channels = [{} for _ in range(len(rows) + 1)]

    def add(index, net, side):
        channels[index].setdefault(net, set()).add(side)

    for index, row in enumerate(rows):
        for device in row:
            add(index, device["nets"][0], "above")
            add(index, device["nets"][2], "above")
            add(index + 1, device["nets"][1], "below")
        # Row ties
        if row[0]["model"].endswith("pmos"):
            add(index, "vdd", "above")
        elif len(row) == 1:
            add(index, "vss", "above")
    # Plate tabs
    for cap in caps:
        for net in cap["nets"]:
            add(len(rows) - 1, net, "none")
    return channels


class Crossing(Exception):
    pass


def order_tracks(nets, stubs):
    """Tracks of one channel from the bottom. Where a stub rising from the
    row below and a stub dropping from the row above share a column, the
    rising net's track goes lower, so the two stubs never overlap."""
    def key(net):
        if net in TRACK_ORDER:
            return (0, TRACK_ORDER.index(net), net)
        return (2 if net in LAST else 1, 0, net)

    below = [net for net, sides in nets.items() if "below" in sides and "above" not in sides]
    below += [net for net, sides in nets.items() if sides == {"none"}]
    both = [net for net, sides in nets.items() if {"below", "above"} <= sides]
    above = [net for net, sides in nets.items() if "above" in sides and "below" not in sides]
    preferred = sorted(below, key=key) + sorted(both, key=key) + sorted(above, key=key)
    # Pairs that must not overlap
    reach = STUB_WIDTH / 2 + VIA_PAD / 2 + METAL1_SPACE
    lower = {(up, down) for up, x, side in stubs if side == "below"
             for down, other_x, other_side in stubs
             if other_side == "above" and down != up and abs(other_x - x) < reach}
    order = []
    while preferred:
        free = [net for net in preferred if not any((up, net) in lower for up in preferred)]
        if not free:
            raise Crossing("no track order keeps the stubs of %s apart" % " ".join(preferred))
        order.append(free[0])
        preferred.remove(free[0])
    return order


# DRAWING
def draw(shift):
    devices = read_devices(CELL)
    ports = read_ports(CELL)
    rows, caps = plan_rows(devices)
    channels = channel_nets(rows, caps)
    leaf = Leaf(CELL)

    # (net, channel, x, side, far end of the stub)
    terminals = []
    channel_y = []
    y = 0.0
    row_right = []
    for index, row in enumerate(rows):
        channel_y.append(y + MARGIN)
        y += 2 * MARGIN + TRACK_PITCH * (len(channels[index]) - 1)
        nmos = row[0]["model"].endswith("nmos")
        base = y + (STRIP_HEIGHT + STRIP_GAP if len(row) == 1 and nmos else 0.0)
        x = 0.0 if nmos else shift
        # Tie at each end of the PMOS row
        if not nmos:
            leaf.tap("n", x, base, x + NTAP_SIZE, base + NTAP_SIZE)
            terminals.append(("vdd", index, x + NTAP_SIZE / 2, "above", base + NTAP_SIZE / 2))
            x += NTAP_SIZE + DEVICE_GAP
        top = base
        for device in row:
            parts = leaf.mos(device, x, base)
            # Source and drain stubs
            for stripe, net in [(s, device["nets"][2]) for s in parts["source"]] + \
                               [(d, device["nets"][0]) for d in parts["drain"]]:
                terminals.append((net, index, stripe.center().x, "above", stripe.center().y))
            gate = parts["gate"]
            if gate.width() < 0.26:
                # A short gate gets a contact pad, as its bar is too narrow for the contact
                leaf.square("GatPoly", gate.center().x, gate.center().y, 0.3)
                leaf.square("Metal1", gate.center().x, gate.center().y, 0.26)
            # Gate stub, at the right end of a long bar
            gate_x = gate.center().x if gate.width() < LONG else gate.right - 0.5
            terminals.append((device["nets"][1], index + 1, gate_x, "below", gate.center().y))
            right = max(s.right for s in parts["source"] + parts["drain"]) + 0.07
            if len(row) == 1 and nmos:
                # Tie strip under the channel, for LU.b
                left = min(s.right for s in parts["source"]) + STRIP_INSET
                end = max(s.left for s in parts["drain"]) - STRIP_INSET
                leaf.tap("p", left, y, end, y + STRIP_HEIGHT)
                terminals.append(("vss", index, (left + end) / 2, "above", y + STRIP_HEIGHT / 2))
            x = right + DEVICE_GAP
            top = max(top, gate.top)
        if not nmos:
            leaf.tap("n", x, base, x + NTAP_SIZE, base + NTAP_SIZE)
            terminals.append(("vdd", index, x + NTAP_SIZE / 2, "above", base + NTAP_SIZE / 2))
            # One well for the row
            leaf.box("NWell", shift - 0.31, base - 0.31, x + NTAP_SIZE + 0.31, top + 0.4)
            x += NTAP_SIZE + DEVICE_GAP
        row_right.append(x - DEVICE_GAP)
        y = top
    channel_y.append(y + MARGIN)
    tracks = [order_tracks(nets, [(net, x, side) for net, channel, x, side, _ in terminals if channel == index])
              for index, nets in enumerate(channels)]

    def track_y(net, index):
        return channel_y[index] + TRACK_PITCH * tracks[index].index(net)

    # SPINES
    present = {net: {index for index, nets in enumerate(channels) if net in nets}
               for nets in channels for net in nets}
    # Open ports still labelled
    present.update({net: set() for net in ports if net not in present})
    spined = [net for net in sorted(present) if len(present[net]) > 1 or net in ports]
    left = [net for net in LEFT_SPINES if net in spined]
    long_channels = set(range(len(rows) - 2))
    edge = [net for net in spined if net not in left and (net in RIGHT_EDGE or present[net] & long_channels)]
    edge = [net for net in edge if net not in RIGHT_EDGE] + [net for net in reversed(RIGHT_EDGE) if net in edge]
    near = [net for net in spined if net not in left and net not in edge]
    spine_x = {net: -SPINE_GAP - SPINE_PITCH * (len(left) - 1 - i) for i, net in enumerate(left)}
    near_x = max(row_right[-2:]) + SPINE_GAP
    spine_x.update({net: near_x + SPINE_PITCH * i for i, net in enumerate(near)})

    # CAPACITORS
    # Beside the NMOS row, below the channel under the PMOS row, so the tabs
    # run up to that channel. The plates lie over the long rows, which only
    # carry supplies and the bias there.
    cap_channel = len(rows) - 1
    cap_top = channel_y[cap_channel] - MARGIN - CAP_CLEARANCE
    x = near_x + SPINE_PITCH * len(near) + CAP_GAP + 0.6
    stacks = []
    for cap in caps:
        plates = leaf.cmim(cap, x, cap_top - cap["l"])
        top_net, bottom_net = cap["nets"]
        bottom_x = plates["minus"].left + 0.6 + BOTTOM_TAB / 2
        top_x = plates["plus"].right - TOP_TAB / 2
        bottom_y = track_y(bottom_net, cap_channel)
        top_y = track_y(top_net, cap_channel)
        leaf.strap("Metal5", [(bottom_x, plates["minus"].top - 0.3), (bottom_x, bottom_y)], BOTTOM_TAB)
        leaf.strap("TopMetal1", [(top_x, plates["plus"].top - TOP_TAB / 2), (top_x, top_y)], TOP_TAB)
        stacks += [(bottom_x, bottom_y, "Metal5"), (top_x, top_y, "TopMetal1")]
        terminals += [(bottom_net, cap_channel, bottom_x, "none", None), (top_net, cap_channel, top_x, "none", None)]
        x = plates["minus"].right + CAP_GAP + 0.6
    for stack_x, stack_y, metal in stacks:
        leaf.via(stack_x, stack_y, "Metal2", metal)

    # Edge spines beyond everything drawn
    edge_x = leaf.top.dbbox().right + SPINE_GAP
    spine_x.update({net: edge_x + SPINE_PITCH * i for i, net in enumerate(edge)})

    # STUBS AND TRACKS
    span = {}
    # Stubs and their vias
    for net, index, x, side, end in terminals:
        ty = track_y(net, index)
        if side != "none":
            leaf.strap("Metal1", [(x, end), (x, ty)], STUB_WIDTH)
            leaf.via(x, ty, "Metal1", "Metal2")
        span.setdefault((net, index), []).append(x)
    # Tracks and spine junctions
    for (net, index), xs in span.items():
        if net in spine_x:
            xs.append(spine_x[net])
            leaf.via(spine_x[net], track_y(net, index), "Metal1", "Metal2")
        leaf.strap("Metal2", [(min(xs), track_y(net, index)), (max(xs), track_y(net, index))], TRACK_WIDTH)
    # Spines and ports
    for net, x in spine_x.items():
        ys = [track_y(net, index) for index in present[net]] or [channel_y[-1]]
        low, high = min(ys), max(max(ys), min(ys) + 1.0)
        leaf.strap("Metal1", [(x, low), (x, high)], SPINE_WIDTH)
        if net in ports:
            leaf.port(net, "Metal1", x, (low + high) / 2, SPINE_WIDTH)
    leaf.write()


if __name__ == "__main__":
    # A netlist change can make two stubs cross whichever way the tracks
    # go. Shifting the PMOS row moves its stubs off the NMOS gate columns.
    for shift in (0.0, 0.5, 1.0):
        try:
            draw(shift)
            break
        except Crossing as error:
            print("schmitt: %s with the PMOS row at %g um" % (error, shift))
    else:
        sys.exit("schmitt: every PMOS row shift left crossing stubs")
