from pathlib import Path

import numpy as np

from uluwa.pattern import chip_sequence

HALF_BIT = 50e-6
VDD = 1.2
RAMP = 0.01 * HALF_BIT
KNOWN_ANSWER = Path(__file__).parent / "cases" / "known_answer" / "dout.txt"


def rise_fall_delays(chips, rise, fall):
    chips = np.asarray(chips)
    boundary = np.flatnonzero(np.diff(chips)) + 1
    return np.where(chips[boundary] > chips[boundary - 1], rise, fall)


def synthetic_dout(chips, delays, half_bit=HALF_BIT, vdd=VDD, ramp=RAMP, end=None):
    """Piecewise-linear dout whose edge k crosses vdd/2 exactly at its boundary plus delays[k]."""
    chips = np.asarray(chips)
    boundary = np.flatnonzero(np.diff(chips)) + 1
    delays = np.broadcast_to(np.asarray(delays, dtype=float), boundary.shape)
    time = [0.0]
    value = [vdd * chips[0]]
    for k, delay in zip(boundary, delays):
        centre = k * half_bit + delay
        time += [centre - ramp / 2, centre + ramp / 2]
        value += [vdd * chips[k - 1], vdd * chips[k]]
    time.append(chips.size * half_bit if end is None else end)
    value.append(vdd * chips[-1])
    return np.array(time), np.array(value)


def wrdata_text(time, value):
    # same layout as ngspice's wrdata with wr_singlescale and wr_vecnames
    lines = [" time            v(dout)        "]
    lines += [f" {t:.8e}  {v:.8e} " for t, v in zip(time, value)]
    return "\n".join(lines) + "\n"


def known_answer_text():
    chips = chip_sequence("0110", lead=1, tail=1)
    delays = rise_fall_delays(chips, 0.03 * HALF_BIT, 0.06 * HALF_BIT)
    return wrdata_text(*synthetic_dout(chips, delays))


if __name__ == "__main__":
    KNOWN_ANSWER.parent.mkdir(parents=True, exist_ok=True)
    KNOWN_ANSWER.write_text(known_answer_text())
