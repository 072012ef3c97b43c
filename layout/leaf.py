import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRID = 0.005

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "Substrate": (40, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0)}
PIN, TEXT = 2, 25

# Metals from the bottom, each with the via to the next one up and the pad
# that both ends of that via need
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": ("Via1", 0.19, 0.31), "Metal2": ("Via2", 0.19, 0.4), "Metal3": ("Via3", 0.19, 0.4),
        "Metal4": ("Via4", 0.19, 0.4), "Metal5": ("TopVia1", 0.42, 0.62)}
TOP_PAD = 1.64  # TopMetal1 minimum width

# 5 nA PMOS unit of the bias master, drawn alike wherever a copy must track it
PMOS_UNIT = {"model": "sg13_lv_pmos", "w": 0.5, "l": 5.0}
UNIT_PITCH = 6.5


def snap(value):
    return round(value / GRID) * GRID


# NETLIST
def read_ports(name):
    with open(os.path.join(ROOT, "ip", name + ".sp")) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                return line.split()[2:]
    sys.exit("ip/%s.sp holds no subcircuit" % name)


def read_devices(name):
    """Devices of ip/NAME.sp as dicts of name, model, nets and sizes, in file order."""
    devices = []
    with open(os.path.join(ROOT, "ip", name + ".sp")) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].startswith("x"):
                continue
            sizes = {k: (float(v.rstrip("u")) if k in ("w", "l") else int(v)) for k, v in re.findall(r"(\w+)=(\S+)", line)}
            nets = [f for f in fields[1:] if "=" not in f]
            model = nets.pop()
            devices.append({"name": fields[0][1:], "model": model, "nets": nets, **sizes})
    return devices


class Leaf:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name, purpose=0):
        number = LAYERS[name][0]
        return self.layout.layer(number, purpose)

    def box(self, layer, x0, y0, x1, y1, purpose=0):
        self.top.shapes(self.layer(layer, purpose)).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, kind, x, y, rotation=0, mirror=False, **params):
        """Place a kit PCell with its origin at x, y; parameters in microns."""
        text = {k: ("%gu" % v if isinstance(v, float) else v) for k, v in params.items()}
        cell = self.layout.create_cell(kind, "SG13_dev", text)
        if cell is None:
            sys.exit("%s: the SG13_dev PCells are not loaded (set KLAYOUT_PATH)" % self.name)
        trans = db.DCplxTrans(1.0, rotation, mirror, db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes_of(self, cell, trans, layer):
        boxes = [s.shape().dbbox().transformed(trans * s.dtrans()) for s in cell.begin_shapes_rec(self.layer(layer))]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    # DEVICES
    def mos(self, device, x, y):
        """A MOS with every finger's gate joined by a contacted poly bar above
        the channel. Returns its Metal1 source stripes, drain stripes and
        gate bar. The stripes alternate source, drain, source from the left."""
        kind = "pmos" if device["model"].endswith("pmos") else "nmos"
        cell, trans = self.pcell(kind, x, y, w=device["w"], l=device["l"], ng=device.get("ng", 1))
        stripes = self.shapes_of(cell, trans, "Metal1")
        stripes = [b for i, b in enumerate(stripes) if i == 0 or b != stripes[i - 1]]
        fingers = [b for b in self.shapes_of(cell, trans, "GatPoly")]
        top = max(b.top for b in fingers)
        # Bar above the poly ends, contacts on each finger, Metal1 over them
        bar_y = top + 0.15
        self.box("GatPoly", fingers[0].left, top - 0.01, fingers[-1].right, bar_y + 0.3)
        for finger in fingers:
            self.box("GatPoly", finger.left, finger.bottom, finger.right, top)
            self.square("Cont", finger.center().x, bar_y + 0.15, 0.16)
        gate = db.DBox(fingers[0].left, bar_y + 0.02, fingers[-1].right, bar_y + 0.28)
        self.box("Metal1", gate.left, gate.bottom, gate.right, gate.top)
        if kind == "pmos":
            active = self.shapes_of(cell, trans, "Activ")[0]
            self.box("NWell", active.left - 0.31, active.bottom - 0.31, active.right + 0.31, gate.top + 0.4)
        return {"source": stripes[0::2], "drain": stripes[1::2], "gate": gate}

    def cmim(self, device, x, y):
        """A MIM capacitor; returns its TopMetal1 (first net) and Metal5 plates."""
        cell, trans = self.pcell("cmim", x, y, w=device["w"], l=device["l"])
        return {"plus": self.shapes_of(cell, trans, "TopMetal1")[0], "minus": self.shapes_of(cell, trans, "Metal5")[0]}

    # WIRING
    def via(self, x, y, bottom, top):
        """Via stack at x, y from metal bottom up to metal top, with pads."""
        low, high = METALS.index(bottom), METALS.index(top)
        for metal in METALS[low:high]:
            cut, size, pad = VIAS[metal]
            self.square(cut, x, y, size)
            self.square(metal, x, y, pad if metal != "Metal1" else 0.31)
            upper = METALS[METALS.index(metal) + 1]
            self.square(upper, x, y, TOP_PAD if upper == "TopMetal1" else max(pad, 0.4))

    def strap(self, layer, points, width):
        """A straight strap of a given width through points along one axis."""
        xs, ys, half = [p[0] for p in points], [p[1] for p in points], width / 2
        self.box(layer, min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half)

    def tap(self, kind, x0, y0, x1, y1):
        """A tie strip: ptap1 to the substrate, ntap1 with its own n-well."""
        self.pcell("ptap1" if kind == "p" else "ntap1", x0, y0, w=snap(x1 - x0), l=snap(y1 - y0))
        self.box("Metal1", x0, y0, x1, y1)
        if kind == "n":
            self.box("NWell", x0 - 0.31, y0 - 0.31, x1 + 0.31, y1 + 0.31)

    def port(self, net, layer, x, y, size=0.4):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, PIN)
        self.top.shapes(self.layer(layer, TEXT)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))

    def write(self):
        path = os.path.join(ROOT, "build", "layout", self.name + ".gds")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        print("%s: wrote %s" % (self.name, path))
