import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# Leaves not drawn yet. The other leaves' areas come from their GDS.
LEAVES = ["uluwa_averager"]

# Footprint of one device: MOS gate plus 0.6 um of source and drain for each
# finger, cmim plate, rhigh body. Spacing and wiring double the sum. A bent
# rhigh counts one leg, so the figure reads low.
SOURCE_DRAIN = 0.6
SPACING = 2.0
SCALE = {"u": 1.0, "n": 1e-3}


def length_um(text):
    match = re.fullmatch(r"([0-9.]+)([un]?)", text)
    if not match:
        sys.exit(f"cannot read the size {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1e6)


def device_area(line):
    words = line.split()
    sizes = dict(word.split("=", 1) for word in words if "=" in word)
    if "w" not in sizes or "l" not in sizes:
        return 0.0
    width, length = length_um(sizes["w"]), length_um(sizes["l"])
    if any(name in words for name in ("sg13_lv_nmos", "sg13_lv_pmos")):
        fingers = int(sizes.get("ng", "1"))
        return width * length + width * SOURCE_DRAIN * (fingers + 1)
    if any(name in words for name in ("cap_cmim", "rhigh")):
        return width * length
    sys.exit(f"unknown device in {line!r}")


def main():
    total = 0.0
    for leaf in LEAVES:
        lines = (ROOT / "ip" / f"{leaf}.sp").read_text().splitlines()
        area = sum(device_area(line) for line in lines if line.startswith("x"))
        print(f"{leaf}_device_um2 = {area:.0f}")
        total += area
    print(f"leaves_device_um2 = {total:.0f}")
    print(f"leaves_placed_um2 = {SPACING * total:.0f}")


if __name__ == "__main__":
    main()
