import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from uluwa.measure import MeasureError, read_chips, read_run_dout
from uluwa.pattern import MANCHESTER, chip_sequence, hex_to_bits


# SENT BITS

def read_bits_file(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    for number, line in enumerate(text.splitlines(), start=1):
        stray = [c for c in "".join(line.split()) if c not in "01"]
        if stray:
            raise MeasureError(f"{path}:{number}: {stray[0]!r} is not a bit (0 or 1)")
    bits = "".join(text.split())
    if not bits:
        raise MeasureError(f"{path}: no bits")
    return bits


# DECODING

def decode_manchester(chips):
    """Bit of each chip pair, and a mask that is False where the two chips are equal."""
    chips = np.asarray(chips, dtype=int)
    if chips.size % 2:
        raise MeasureError(f"{chips.size} chips do not make whole bits")
    pairs = chips.reshape(-1, 2)
    bits = np.all(pairs == np.array(MANCHESTER["1"]), axis=1).astype(int)
    valid = pairs[:, 0] != pairs[:, 1]
    return bits, valid


def bit_text(bits, valid=None):
    characters = np.asarray(bits).astype(str)
    if valid is not None:
        characters = np.where(valid, characters, "x")
    return "".join(characters)


# BIT ERRORS

@dataclass
class BitCount:
    bits: int
    bit_errors: int
    chip_errors: int
    invalid_bits: int
    delay: float          # seconds, NaN when no edge matched
    sent: str
    decoded: str          # x marks an invalid bit
    chips: str

    @property
    def ber(self):
        return self.bit_errors / self.bits


def count_bit_errors(time, value, sent, half_bit, threshold, lead=1, tail=1, skip=0):
    """Bit errors of sent (preamble included) in dout, leaving out its first skip bits.

    Chips are sampled at their centres after the median edge delay, as in
    uluwa.measure. chip_errors counts the chips of the counted bits only.
    """
    if not 0 <= skip < len(sent):
        raise MeasureError(f"skipping {skip} of {len(sent)} bits leaves none to count")
    chips = chip_sequence(sent, lead, tail)
    _, _, _, delay, levels = read_chips(time, value, chips, half_bit, threshold)

    # counted bits only
    first, last = lead + 2 * skip, lead + 2 * len(sent)
    received = levels[first:last]
    bits, valid = decode_manchester(received)
    expected_bits = np.frombuffer(sent[skip:].encode(), dtype=np.uint8) - ord("0")
    wrong = ~valid | (bits != expected_bits)

    return BitCount(
        bits=int(expected_bits.size),
        bit_errors=int(np.count_nonzero(wrong)),
        chip_errors=int(np.count_nonzero(received != chips[first:last])),
        invalid_bits=int(np.count_nonzero(~valid)),
        delay=delay,
        sent=sent[skip:],
        decoded=bit_text(bits, valid),
        chips=bit_text(received),
    )


def format_count(result, show=False):
    lines = [
        f"bits = {result.bits}",
        f"bit_errors = {result.bit_errors}",
        f"chip_errors = {result.chip_errors}",
        f"invalid_bits = {result.invalid_bits}",
        f"ber = {result.ber:.6g}",
    ]
    # strings, so kept out of the "name = number" form
    if show:
        lines += [f"sent_bits {result.sent}", f"decoded_bits {result.decoded}", f"sampled_chips {result.chips}"]
    return "\n".join(lines)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m uluwa.ber",
        description="Count Manchester bit errors in dout from a chain bench or the envelope model.",
        epilog="A bit whose two chips are equal is invalid and counts as a bit error. "
        "With --show, the sent and decoded bits (x for invalid) and the sampled chips of the counted bits follow.",
    )
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--bits", help="pattern bits, first sent first (e.g. 0110)")
    source.add_argument("--hex", help="pattern as hex digits, MSB first (e.g. C5A9)")
    source.add_argument("--bits-file", type=Path, help="file of pattern bits as 0 and 1, white space ignored")
    parser.add_argument("--preamble", type=int, default=0, help="Manchester zeros sent before the pattern")
    parser.add_argument("--rate", type=float, required=True, help="bit rate in bits per second")
    parser.add_argument("--lead", type=int, default=1, help="quiet chips before the pattern")
    parser.add_argument("--tail", type=int, default=1, help="quiet chips after the pattern")
    parser.add_argument("--skip", type=int, default=0, help="first bits left out of the count, preamble included")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD), dout threshold at half of it")
    parser.add_argument("--file", type=Path, help="wrdata file (default $SIGNOFF_DIR/dout.txt)")
    parser.add_argument("--start", type=float, default=0.0, help="time of the first chip in seconds")
    parser.add_argument("--show", action="store_true", help="also print the bits and chips as strings")
    args = parser.parse_args(argv)

    def fail(message):
        print(f"uluwa.ber: {message}", file=sys.stderr)
        return 2

    if not args.rate > 0:
        parser.error("--rate must be positive")
    if min(args.preamble, args.lead, args.tail, args.skip) < 0:
        parser.error("--preamble, --lead, --tail and --skip must not be negative")
    try:
        if args.bits_file is not None:
            pattern = read_bits_file(args.bits_file)
        else:
            pattern = hex_to_bits(args.hex) if args.hex is not None else args.bits
    except MeasureError as error:
        return fail(str(error))
    except ValueError as error:
        parser.error(str(error))
    if not pattern or set(pattern) - set("01"):
        parser.error(f"not a bit pattern: {pattern!r}")
    sent = "0" * args.preamble + pattern

    try:
        path, vdd, time, value = read_run_dout(args.file, args.vdd, args.start)
    except MeasureError as error:
        return fail(str(error))
    try:
        result = count_bit_errors(time, value, sent, 0.5 / args.rate, vdd / 2, args.lead, args.tail, args.skip)
    except MeasureError as error:
        return fail(f"{path}: {error}")

    print(format_count(result, args.show))
    return 0


if __name__ == "__main__":
    sys.exit(main())
