import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from figures import figures
from synthetic import HALF_BIT, KNOWN_ANSWER, VDD, rise_fall_delays, synthetic_dout, wrdata_text
from uluwa.ber import count_bit_errors, decode_manchester, read_bits_file
from uluwa.measure import MeasureError
from uluwa.pattern import chip_sequence, hex_to_bits

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
THRESHOLD = VDD / 2
# A short preamble keeps the runs quick and still holds both bit values
FRAME = "0000" + hex_to_bits("C5A9")
LEAD, TAIL = 2, 1
CHIPS = chip_sequence(FRAME, LEAD, TAIL)
DATA = range(LEAD, LEAD + 2 * len(FRAME))


def count(received, delays=0.04 * HALF_BIT, sent=FRAME, lead=LEAD, tail=TAIL, skip=0, end=None):
    time, value = synthetic_dout(received, delays, end=end)
    return count_bit_errors(time, value, sent, HALF_BIT, THRESHOLD, lead, tail, skip)


def swap_bits(chips, bits):
    swapped = np.array(chips)
    for bit in bits:
        first = LEAD + 2 * bit
        swapped[first:first + 2] = swapped[first:first + 2][::-1]
    return swapped


def run_ber(folder, *arguments, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    command = [sys.executable, "-m", "uluwa.ber", "--rate", "10e3"]
    return subprocess.run(command + list(arguments), cwd=ROOT, env=environment, capture_output=True, text=True)


# DECODING
# IEEE 802.3: 0 is high then low, 1 is low then high

def test_decode_follows_ieee_convention():
    bits, valid = decode_manchester([1, 0, 0, 1, 0, 1, 1, 0])
    assert bits.tolist() == [0, 1, 1, 0]
    assert valid.all()


def test_equal_chips_are_invalid():
    _, valid = decode_manchester([1, 1, 0, 0, 1, 0, 0, 1])
    assert valid.tolist() == [False, False, True, True]


def test_odd_chip_count_is_refused():
    with pytest.raises(MeasureError, match="3 chips"):
        decode_manchester([1, 0, 1])


# KNOWN ANSWER
# Rising edges 3 % of a half-bit late and falling edges 6 % late

def test_clean_frame_decodes_every_bit():
    result = count(CHIPS, rise_fall_delays(CHIPS, 0.03 * HALF_BIT, 0.06 * HALF_BIT))
    assert (result.bits, result.bit_errors, result.chip_errors, result.invalid_bits) == (20, 0, 0, 0)
    assert result.ber == 0
    assert result.decoded == FRAME
    assert result.chips == "".join(map(str, CHIPS[LEAD:-TAIL]))
    # as many rising as falling edges, so the median lies halfway
    assert result.delay == pytest.approx(0.045 * HALF_BIT, abs=1e-12)


@pytest.mark.parametrize("flipped", DATA)
def test_one_flipped_chip_is_one_invalid_bit(flipped):
    received = CHIPS.copy()
    received[flipped] ^= 1
    result = count(received)
    assert (result.bit_errors, result.invalid_bits, result.chip_errors) == (1, 1, 1)
    assert result.ber == pytest.approx(1 / 20)
    bit = (flipped - LEAD) // 2
    assert result.decoded == FRAME[:bit] + "x" + FRAME[bit + 1:]


@pytest.mark.parametrize("flipped", [0, 1, CHIPS.size - 1])
def test_flipped_quiet_chip_is_not_counted(flipped):
    received = CHIPS.copy()
    received[flipped] ^= 1
    result = count(received)
    assert (result.bit_errors, result.invalid_bits, result.chip_errors) == (0, 0, 0)


def test_swapped_convention_gets_every_bit_wrong():
    received = swap_bits(CHIPS, range(len(FRAME)))
    result = count(received)
    assert (result.bit_errors, result.invalid_bits, result.chip_errors) == (20, 0, 40)
    assert result.ber == 1
    assert result.decoded == FRAME.translate(str.maketrans("01", "10"))


@pytest.mark.parametrize("wrong", [[7], [3, 12], [0, 9, 19]])
def test_k_wrong_bits_count_k(wrong):
    result = count(swap_bits(CHIPS, wrong))
    assert result.bit_errors == len(wrong)
    assert result.invalid_bits == 0
    assert result.chip_errors == 2 * len(wrong)


# SKIPPED BITS

@pytest.mark.parametrize("bit, errors", [(1, 0), (2, 1)])
def test_skip_leaves_out_the_first_bits(bit, errors):
    received = CHIPS.copy()
    received[LEAD + 2 * bit] ^= 1
    result = count(received, skip=2)
    assert result.bits == 18
    assert (result.bit_errors, result.chip_errors) == (errors, errors)
    assert result.sent == FRAME[2:]


def test_skipping_every_bit_is_refused():
    with pytest.raises(MeasureError, match="leaves none"):
        count(CHIPS, skip=len(FRAME))


# SAMPLING DELAY
# Both edge kinds come later than half a chip, so sampling without the
# median delay reads the previous chip. Three edges, two of one kind.

@pytest.mark.parametrize("rise, fall", [(0.55, 0.8), (0.8, 0.55)])
@pytest.mark.parametrize("bits, lead, majority", [("01", 1, "rise"), ("00", 0, "fall")])
def test_chips_are_sampled_after_the_median_delay(rise, fall, bits, lead, majority):
    chips = chip_sequence(bits, lead, 0)
    delays = rise_fall_delays(chips, rise * HALF_BIT, fall * HALF_BIT)
    result = count(chips, delays, sent=bits, lead=lead, tail=0, end=(chips.size + 1) * HALF_BIT)
    assert result.delay == pytest.approx((rise if majority == "rise" else fall) * HALF_BIT, abs=1e-12)
    assert (result.bit_errors, result.chip_errors) == (0, 0)


# LONG SEQUENCES

def random_frame(count_bits=2000, samples=1_000_000, flips=5):
    generator = np.random.default_rng(7)
    sent = "".join(generator.choice(["0", "1"], count_bits))
    chips = chip_sequence(sent, LEAD, TAIL)
    flipped = LEAD + 2 * generator.choice(count_bits, flips, replace=False) + generator.integers(0, 2, flips)
    received = chips.copy()
    received[flipped] ^= 1
    time, value = synthetic_dout(received, rise_fall_delays(received, 0.03 * HALF_BIT, 0.06 * HALF_BIT))
    grid = np.linspace(0, time[-1], samples)
    return sent, grid, np.interp(grid, time, value)


def test_long_random_sequence_counts_each_flip():
    sent, time, value = random_frame()
    result = count_bit_errors(time, value, sent, HALF_BIT, THRESHOLD, LEAD, TAIL)
    assert (result.bits, result.bit_errors, result.invalid_bits, result.chip_errors) == (2000, 5, 5, 5)


def test_long_random_sequence_through_cli(tmp_path):
    sent, time, value = random_frame()
    (tmp_path / "dout.txt").write_text(wrdata_text(time, value))
    (tmp_path / "bits.txt").write_text("\n".join(sent[i:i + 64] for i in range(0, len(sent), 64)) + "\n")
    result = run_ber(tmp_path, "--bits-file", str(tmp_path / "bits.txt"), "--lead", "2", "--tail", "1")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"bits": 2000, "bit_errors": 5, "chip_errors": 5, "invalid_bits": 5, "ber": 0.0025}


# COMMAND LINE

def test_known_answer_through_cli():
    result = run_ber(KNOWN_ANSWER.parent, "--bits", "0110", "--show")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"bits": 4, "bit_errors": 0, "chip_errors": 0, "invalid_bits": 0, "ber": 0}
    assert "decoded_bits 0110" in result.stdout.splitlines()
    assert "sampled_chips 10010110" in result.stdout.splitlines()


def test_bits_file_matches_bits(tmp_path):
    (tmp_path / "bits.txt").write_text("01\n 10\n")
    from_file = run_ber(KNOWN_ANSWER.parent, "--bits-file", str(tmp_path / "bits.txt"))
    from_option = run_ber(KNOWN_ANSWER.parent, "--bits", "0110")
    assert from_file.returncode == 0, from_file.stderr
    assert from_file.stdout == from_option.stdout


def test_skip_through_cli():
    result = run_ber(KNOWN_ANSWER.parent, "--bits", "0110", "--skip", "1")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["bits"] == 3


def test_stuck_low_makes_every_bit_invalid():
    result = run_ber(CASES / "stuck_low", "--bits", "0110")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"bits": 4, "bit_errors": 4, "chip_errors": 4, "invalid_bits": 4, "ber": 1}


def test_preamble_and_hex_through_cli(tmp_path):
    sent = "000" + hex_to_bits("C5A9")
    chips = chip_sequence(sent, LEAD, TAIL)
    (tmp_path / "dout.txt").write_text(wrdata_text(*synthetic_dout(swap_bits(chips, [5]), 0.04 * HALF_BIT)))
    result = run_ber(tmp_path, "--hex", "C5A9", "--preamble", "3", "--lead", "2", "--tail", "1", "--skip", "2")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found.pop("ber") == pytest.approx(1 / 17, rel=1e-5)
    assert found == {"bits": 17, "bit_errors": 1, "chip_errors": 2, "invalid_bits": 0}


# BAD INPUT

@pytest.mark.parametrize("case, message", [
    ("empty", "dout.txt: empty file"),
    ("garbled", "dout.txt:4: not two numbers"),
    ("one_row", "at least two data rows"),
    ("no_header", "dout.txt:1: numbers where the header should be"),
])
def test_cli_fails_on_bad_dout(case, message):
    result = run_ber(CASES / case, "--bits", "0110")
    assert result.returncode == 2
    assert str(CASES / case / "dout.txt") in result.stderr
    assert message in result.stderr
    assert result.stdout == ""


def test_cli_fails_on_missing_dout(tmp_path):
    result = run_ber(tmp_path, "--bits", "0110")
    assert result.returncode == 2
    assert f"{tmp_path / 'dout.txt'}: cannot read" in result.stderr
    assert result.stdout == ""


def test_cli_fails_when_dout_is_shorter_than_the_bits():
    result = run_ber(KNOWN_ANSWER.parent, "--bits", "01100")
    assert result.returncode == 2
    assert "chip centres" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("path, message", [
    (CASES / "garbled_bits" / "bits.txt", "bits.txt:2: 'O' is not a bit"),
    (CASES / "empty" / "dout.txt", "dout.txt: no bits"),
    (CASES / "no_such_folder" / "bits.txt", "bits.txt: cannot read"),
])
def test_cli_fails_on_bad_bits_file(path, message):
    result = run_ber(KNOWN_ANSWER.parent, "--bits-file", str(path))
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_bits_file_reader_names_the_line():
    with pytest.raises(MeasureError, match=r"garbled_bits/bits.txt:2: 'O'"):
        read_bits_file(CASES / "garbled_bits" / "bits.txt")


def test_cli_fails_without_supply():
    result = run_ber(KNOWN_ANSWER.parent, "--bits", "0110", vdd=None)
    assert result.returncode == 2
    assert "SIGNOFF_VDD" in result.stderr
    assert result.stdout == ""
