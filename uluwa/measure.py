import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from uluwa.pattern import add_pattern_arguments, chips_from_arguments


class MeasureError(ValueError):
    pass


# READING

def _numbers(fields):
    try:
        return [float(field) for field in fields]
    except ValueError:
        return None


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    header = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # header
        if header is None:
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: header needs two columns (time and dout), found {len(fields)}")
            if _numbers(fields) is not None:
                raise MeasureError(f"{path}:{number}: numbers where the header should be (set wr_vecnames)")
            header = fields
            continue

        # data row
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: row needs two columns (time and dout), found {len(fields)}")
        values = _numbers(fields)
        if values is None:
            raise MeasureError(f"{path}:{number}: not two numbers: {line.strip()!r}")
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: not a finite number: {line.strip()!r}")
        if rows and values[0] <= rows[-1][0]:
            raise MeasureError(f"{path}:{number}: time {values[0]:g} s does not increase")
        rows.append(values)

    if header is None:
        raise MeasureError(f"{path}: empty file")
    if len(rows) < 2:
        raise MeasureError(f"{path}: needs at least two data rows, found {len(rows)}")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


# EDGES

def find_crossings(time, value, threshold):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    times = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def expected_edges(chips, half_bit):
    chips = np.asarray(chips, dtype=int)
    boundary = np.flatnonzero(chips[1:] != chips[:-1]) + 1
    directions = np.where(chips[boundary] > chips[boundary - 1], 1, -1)
    return boundary * half_bit, directions


def match_edges(expected_times, expected_directions, edge_times, edge_directions, window):
    """Pair each expected edge with the earliest free detected edge of its direction in [t, t + window).

    Same-direction expected edges lie at least two half-bits apart, so with a
    half-bit window no detected edge can fall in two windows.
    Returns the matched times (NaN where none) and a mask of used detected edges.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    edge_directions = np.asarray(edge_directions)
    matched = np.full(len(expected_times), np.nan)
    used = np.zeros(edge_times.size, dtype=bool)
    for i, (start, direction) in enumerate(zip(expected_times, expected_directions)):
        inside = (edge_directions == direction) & (edge_times >= start) & (edge_times < start + window) & ~used
        candidates = np.flatnonzero(inside)
        if candidates.size:
            first = candidates[np.argmin(edge_times[candidates])]
            matched[i] = edge_times[first]
            used[first] = True
    return matched, used


def decision_delay(expected_times, matched):
    delays = np.asarray(matched) - np.asarray(expected_times)
    delays = delays[np.isfinite(delays)]
    return float(np.median(delays)) if delays.size else math.nan


# CHIP ERRORS

def sample_chips(time, value, threshold, half_bit, count, delay):
    centres = (np.arange(count) + 0.5) * half_bit + delay
    if centres[0] < time[0] or centres[-1] > time[-1]:
        raise MeasureError(
            f"dout spans {time[0]:g} to {time[-1]:g} s, chip centres need {centres[0]:g} to {centres[-1]:g} s"
        )
    return (np.interp(centres, time, value) > threshold).astype(int)


def count_errors(levels, chips):
    return int(np.count_nonzero(np.asarray(levels) != np.asarray(chips)))


# GLITCHES

def count_glitches(expected_times, unmatched):
    """Detected edges that match no expected edge, from the first expected edge on."""
    if len(expected_times) == 0:
        raise MeasureError("the chip sequence holds no edge")
    # dout settles from its start level inside the quiet lead (the forced
    # crest, or the last preamble edge before --start), so edges ahead of the
    # first expected edge are left out.
    return int(np.count_nonzero(np.asarray(unmatched, dtype=float) >= expected_times[0]))


# PULSE WIDTH

def pulse_deviations(expected_times, matched, half_bit):
    """Nominal and measured width of each pulse between two expected edges, and
    |width - nominal| in percent of a half-bit. A pulse with an unmatched edge is lost.
    """
    nominal = np.diff(np.asarray(expected_times, dtype=float))
    width = np.diff(np.asarray(matched, dtype=float))
    lost = ~np.isfinite(width)
    deviation = np.where(lost, nominal, np.abs(width - nominal)) * 100 / half_bit
    return nominal, width, deviation


def worst_pulse(deviation):
    if len(deviation) == 0:
        raise MeasureError("the chip sequence holds no pulse between two edges")
    # Equal deviations differ in their last bits after the time arithmetic, so
    # take the first pulse within 1e-9 % of the largest to keep the index stable.
    deviation = np.asarray(deviation, dtype=float)
    index = int(np.flatnonzero(deviation >= deviation.max() - 1e-9)[0])
    return index, float(deviation[index])


# FIGURES

@dataclass
class Measurement:
    errors: int
    delay: float          # seconds, NaN when no edge matched
    pwd_pct: float
    worst_pulse: int
    glitches: int


def read_chips(time, value, chips, half_bit, threshold):
    """Expected edge times, matched edges, times of the detected edges left unmatched,
    the median delay and the level of each chip sampled at its centre after that delay."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    expected_times, expected_directions = expected_edges(chips, half_bit)
    edge_times, edge_directions = find_crossings(time, value, threshold)
    matched, used = match_edges(expected_times, expected_directions, edge_times, edge_directions, half_bit)
    delay = decision_delay(expected_times, matched)
    shift = 0.0 if math.isnan(delay) else delay
    levels = sample_chips(time, value, threshold, half_bit, len(chips), shift)
    return expected_times, matched, edge_times[~used], delay, levels


def measure_dout(time, value, chips, half_bit, threshold):
    chips = np.asarray(chips, dtype=int)
    expected_times, matched, unmatched, delay, levels = read_chips(time, value, chips, half_bit, threshold)

    _, _, deviation = pulse_deviations(expected_times, matched, half_bit)
    index, pwd = worst_pulse(deviation)

    return Measurement(
        errors=count_errors(levels, chips),
        delay=delay,
        pwd_pct=pwd,
        worst_pulse=index,
        glitches=count_glitches(expected_times, unmatched),
    )


def format_figures(result, prefix=""):
    lines = [f"errors = {result.errors}"]
    if not math.isnan(result.delay):
        lines.append(f"delay_us = {result.delay * 1e6:.4f}")
    lines += [
        f"pwd_pct = {result.pwd_pct:.3f}",
        f"pwd_worst_pulse = {result.worst_pulse}",
        f"glitches = {result.glitches}",
    ]
    return "\n".join(prefix + line for line in lines)


def window_from(time, value, start):
    """Samples from start on, with time counted from start."""
    keep = np.asarray(time) >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples after the pattern start {start:g} s")
    return np.asarray(time)[keep] - start, np.asarray(value)[keep]


# COMMAND LINE

def run_file_and_supply(path, vdd):
    """dout's wrdata file and the supply, from the options or else the sign-off run's environment."""
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise MeasureError("SIGNOFF_DIR is not set and no --file given")
        path = Path(os.environ["SIGNOFF_DIR"]) / "dout.txt"
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError:
            raise MeasureError("SIGNOFF_VDD is not set and no --vdd given") from None
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    if not vdd > 0:
        raise MeasureError(f"supply {vdd:g} V is not positive")
    return path, vdd


def read_run_dout(path, vdd, start):
    """The run's file and supply, and dout from start on with time counted from start."""
    path, vdd = run_file_and_supply(path, vdd)
    time, value = read_wrdata(path)
    return (path, vdd) + window_from(time, value, start)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m uluwa.measure",
        description="Count chip errors, pulse-width distortion and glitches in dout from a chain bench.",
        epilog="Pulses are numbered from 0 between the first two expected edges. "
        "delay_us is left out when no dout edge matches an expected edge. "
        "glitches counts the dout edges from the first expected edge on that match no expected edge.",
    )
    add_pattern_arguments(parser)
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD), dout threshold at half of it")
    parser.add_argument("--file", type=Path, help="wrdata file (default $SIGNOFF_DIR/dout.txt)")
    parser.add_argument("--start", type=float, default=0.0, help="time of the first chip in seconds")
    parser.add_argument("--prefix", default="", help="text put before every figure name")
    args = parser.parse_args(argv)
    chips = chips_from_arguments(parser, args)

    def fail(message):
        print(f"uluwa.measure: {message}", file=sys.stderr)
        return 2

    if args.prefix and not args.prefix.replace("_", "").isalnum():
        return fail(f"prefix {args.prefix!r} is not a plain name")
    try:
        path, vdd, time, value = read_run_dout(args.file, args.vdd, args.start)
    except MeasureError as error:
        return fail(str(error))
    try:
        result = measure_dout(time, value, chips, 0.5 / args.rate, vdd / 2)
    except MeasureError as error:
        return fail(f"{path}: {error}")

    if math.isnan(result.delay):
        print("uluwa.measure: no dout edge matched an expected edge, so chips were sampled with no delay shift",
              file=sys.stderr)
    print(format_figures(result, args.prefix))
    return 0


if __name__ == "__main__":
    sys.exit(main())
