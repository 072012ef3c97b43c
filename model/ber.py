import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise import RANGES, RATES, CharacteriseError, corner
from envelope import model_cards, run_chain
from fit import fit_model
from uluwa.ber import count_bit_errors
from uluwa.measure import MeasureError
from uluwa.pattern import chip_sequence, envelope_pwl

BITS = 2000
SETTLING_BITS = 30
SEED = 20261
EDGE = 100e-9
AMPLITUDES_MV = [20, 25, 30, 35, 40, 50, 70, 100, 200, 500]


def random_bits(level):
    generator = np.random.default_rng(SEED + level)
    return "".join(generator.choice(["0", "1"], size=BITS))


def main():
    site = corner()
    parameters = fit_model(site)
    cards = model_cards(parameters, site["vdd"])
    rows = []
    for name, level in RANGES.items():
        rate = RATES[name]
        half = 0.5 / rate
        block = parameters[name]
        sent = "0" * SETTLING_BITS + random_bits(level)
        chips = chip_sequence(sent, lead=1, tail=1)
        points = envelope_pwl(chips, half, EDGE)

        # Two quiet chips past the tail, so that a late dout still has every
        # chip centre inside the run.
        stop = (chips.size + 2) * half

        # white noise over the model's bandwidth, one sample each half period
        interval = 0.5 / block["bandwidth"]
        for amplitude_mv in AMPLITUDES_MV:
            time, dout = run_chain(site["folder"], f"ber_{name}_{amplitude_mv}mv", cards, points, level,
                                   site["vdd"], amplitude_mv * 1e-3, stop, min(interval, half / 50),
                                   noise=(block["noise"], interval), seed=SEED + amplitude_mv)
            count = count_bit_errors(time, dout, sent, half, site["vdd"] / 2, skip=SETTLING_BITS)
            rate_name = "10k" if name == "slow" else "100k"
            print(f"bit_errors_{rate_name}_{amplitude_mv}mv = {count.bit_errors}")
            rows.append({
                "corner": site["name"], "range": rate_name, "amplitude_mv": amplitude_mv, "bits": count.bits,
                "bit_errors": count.bit_errors, "invalid_bits": count.invalid_bits, "ber": f"{count.ber:.4g}",
                "noise_uv": f"{block['noise'] * 1e6:.4g}", "seed": SEED + amplitude_mv,
            })

    with open(site["folder"] / "ber.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, MeasureError) as error:
        print(f"ber bench: {error}", file=sys.stderr)
        sys.exit(1)
