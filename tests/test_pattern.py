import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from uluwa.pattern import chip_sequence, envelope_pwl, hex_to_bits, manchester_chips

ROOT = Path(__file__).resolve().parents[1]


def run_pattern(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "uluwa.pattern", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def parse_card(text, card="venvelope envelope 0 pwl("):
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1].startswith(card)
    assert all(line.startswith("+ ") for line in lines[2:])
    assert lines[-1].endswith(")")
    rows = [lines[1].split("pwl(", 1)[1]] + [line[2:] for line in lines[2:]]
    rows[-1] = rows[-1].rstrip(")")
    assert all(len(row.split()) <= 8 for row in rows)
    fields = " ".join(rows).split()
    times = [float(f[:-1]) * 1e-6 if f.endswith("u") else float(f) for f in fields[0::2]]
    values = [float(f) for f in fields[1::2]]
    return lines, list(zip(times, values))


# MANCHESTER MAPPING

def test_bit_zero_is_high_then_low():
    assert manchester_chips("0").tolist() == [1, 0]


def test_bit_one_is_low_then_high():
    assert manchester_chips("1").tolist() == [0, 1]


def test_segment_chips():
    assert manchester_chips("0110").tolist() == [1, 0, 0, 1, 0, 1, 1, 0]


def test_lead_and_tail_are_quiet():
    assert chip_sequence("0110").tolist() == [0, 1, 0, 0, 1, 0, 1, 1, 0, 0]
    assert chip_sequence("1", lead=3, tail=2).tolist() == [0, 0, 0, 0, 1, 0, 0]


def test_preamble_prepends_zeros():
    assert chip_sequence("1", lead=0, tail=0, preamble=2).tolist() == [1, 0, 1, 0, 0, 1]


def test_hex_is_msb_first():
    assert hex_to_bits("C5A9") == "1100010110101001"
    assert hex_to_bits("0x0f") == "00001111"


@pytest.mark.parametrize("bits", ["", "012", "01 1"])
def test_bad_bits_rejected(bits):
    with pytest.raises(ValueError):
        manchester_chips(bits)


@pytest.mark.parametrize("text", ["", "0x", "C5G9"])
def test_bad_hex_rejected(text):
    with pytest.raises(ValueError):
        hex_to_bits(text)


# PWL EDGES AND TIMES

def test_segment_envelope_points():
    points = envelope_pwl(chip_sequence("0110"), 50e-6, 100e-9)
    expected = [
        (0, 0), (50e-6, 0), (50.1e-6, 1), (100e-6, 1), (100.1e-6, 0),
        (200e-6, 0), (200.1e-6, 1), (250e-6, 1), (250.1e-6, 0),
        (300e-6, 0), (300.1e-6, 1), (400e-6, 1), (400.1e-6, 0), (500e-6, 0),
    ]
    assert np.allclose(points, expected, rtol=0, atol=1e-15)


def test_every_ramp_starts_on_a_boundary_and_lasts_one_edge():
    half_bit, edge = 5e-6, 100e-9
    chips = chip_sequence("1100010110101001", preamble=8)
    points = np.array(envelope_pwl(chips, half_bit, edge))
    times, values = points[:, 0], points[:, 1]

    assert np.all(np.diff(times) > 0)
    ramps = np.flatnonzero(np.diff(values) != 0)
    assert ramps.size == np.count_nonzero(np.diff(chips))
    assert np.allclose(times[ramps + 1] - times[ramps], edge, rtol=0, atol=1e-15)
    boundaries = times[ramps] / half_bit
    assert np.allclose(boundaries, np.round(boundaries), rtol=0, atol=1e-9)
    assert times[-1] == pytest.approx(chips.size * half_bit)


def test_envelope_starts_high_without_lead():
    points = envelope_pwl(chip_sequence("0", lead=0, tail=0), 50e-6, 100e-9)
    assert points[0] == (0.0, 1.0)


@pytest.mark.parametrize("edge", [0.0, 50e-6, 60e-6])
def test_edge_must_fit_in_a_half_bit(edge):
    with pytest.raises(ValueError):
        envelope_pwl(chip_sequence("0110"), 50e-6, edge)


# COMMAND LINE

def test_cli_prints_comment_and_pwl_card():
    arguments = ["--bits", "0110", "--rate", "10e3", "--edge", "100e-9", "--lead", "1", "--tail", "1"]
    result = run_pattern(*arguments)
    assert result.returncode == 0, result.stderr

    lines, points = parse_card(result.stdout)
    assert "python3 -m uluwa.pattern " + " ".join(arguments) in lines[0]
    assert len(lines) == 5
    assert np.allclose(points, envelope_pwl(chip_sequence("0110"), 50e-6, 100e-9), rtol=0, atol=1e-15)


def test_cli_full_pattern_with_preamble():
    result = run_pattern("--hex", "C5A9", "--preamble", "8", "--rate", "100e3")
    assert result.returncode == 0, result.stderr

    _, points = parse_card(result.stdout)
    chips = chip_sequence("00000000" + "1100010110101001")
    assert chips.size == 50
    assert np.allclose(points, envelope_pwl(chips, 5e-6, 100e-9), rtol=0, atol=1e-15)


def test_cli_start_delays_every_point():
    result = run_pattern("--bits", "0110", "--rate", "100e3", "--start", "30e-6",
                         "--name", "vlate", "--node", "late")
    assert result.returncode == 0, result.stderr

    _, points = parse_card(result.stdout, "vlate late 0 pwl(")
    plain = envelope_pwl(chip_sequence("0110"), 5e-6, 100e-9)
    assert points[0] == (0.0, 0.0)
    assert np.allclose(points[1:], [(t + 30e-6, v) for t, v in plain], rtol=0, atol=1e-15)


@pytest.mark.parametrize("arguments", [
    ["--bits", "0110", "--rate", "10e3", "--start", "-1e-6"],
    ["--bits", "0120", "--rate", "10e3"],
    ["--hex", "XYZ", "--rate", "10e3"],
    ["--bits", "0110", "--rate", "10e3", "--edge", "1e-3"],
    ["--bits", "0110"],
])
def test_cli_rejects_bad_arguments(arguments):
    result = run_pattern(*arguments)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""
