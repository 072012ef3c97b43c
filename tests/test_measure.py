import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import (
    HALF_BIT, KNOWN_ANSWER, RAMP, VDD, known_answer_text, rise_fall_delays, synthetic_dout, wrdata_text,
)
from uluwa.measure import (
    MeasureError, count_glitches, expected_edges, find_crossings, match_edges, measure_dout,
    pulse_deviations, read_run_dout, read_wrdata, sample_chips, worst_pulse,
)
from uluwa.pattern import chip_sequence, envelope_pwl

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SEGMENT = chip_sequence("0110", lead=1, tail=1)
THRESHOLD = VDD / 2


def run_measure(folder, *arguments, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    command = [sys.executable, "-m", "uluwa.measure", "--bits", "0110", "--rate", "10e3", "--lead", "1", "--tail", "1"]
    return subprocess.run(command + list(arguments), cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def edge_analysis(chips, time, value):
    expected_times, expected_directions = expected_edges(chips, HALF_BIT)
    edge_times, edge_directions = find_crossings(time, value, THRESHOLD)
    matched, _ = match_edges(expected_times, expected_directions, edge_times, edge_directions, HALF_BIT)
    return expected_times, expected_directions, matched


# CROSSINGS

def test_crossings_interpolate_linearly():
    times, directions = find_crossings([0, 1, 2, 3], [0, 1, 0.2, 0.9], 0.5)
    assert times == pytest.approx([0.5, 1.625, 2 + 0.3 / 0.7])
    assert directions.tolist() == [1, -1, 1]


def test_expected_edges_include_lead_and_tail():
    times, directions = expected_edges(SEGMENT, HALF_BIT)
    assert times / HALF_BIT == pytest.approx([1, 2, 4, 5, 6, 8])
    assert directions.tolist() == [1, -1, 1, -1, 1, -1]


# KNOWN ANSWER
# Rising edges 3 % of a half-bit late and falling edges 6 % late, so every
# high pulse is 3 % long and every low pulse 3 % short.

def test_known_answer_edges_and_widths():
    delays = rise_fall_delays(SEGMENT, 0.03 * HALF_BIT, 0.06 * HALF_BIT)
    time, value = synthetic_dout(SEGMENT, delays)
    expected_times, directions, matched = edge_analysis(SEGMENT, time, value)

    late = (matched - expected_times) / HALF_BIT
    assert late[directions == 1] == pytest.approx([0.03] * 3, abs=1e-9)
    assert late[directions == -1] == pytest.approx([0.06] * 3, abs=1e-9)

    nominal, width, deviation = pulse_deviations(expected_times, matched, HALF_BIT)
    assert (width - nominal) / HALF_BIT == pytest.approx([0.03, -0.03, 0.03, -0.03, 0.03], abs=1e-9)
    assert deviation == pytest.approx([3.0] * 5, abs=1e-6)


def test_known_answer_figures():
    delays = rise_fall_delays(SEGMENT, 0.03 * HALF_BIT, 0.06 * HALF_BIT)
    result = measure_dout(*synthetic_dout(SEGMENT, delays), SEGMENT, HALF_BIT, THRESHOLD)
    assert result.errors == 0
    assert result.delay == pytest.approx(0.045 * HALF_BIT, abs=1e-12)
    assert result.pwd_pct == pytest.approx(3.0, abs=1e-6)
    assert result.worst_pulse == 0
    assert result.glitches == 0


def test_known_answer_median_follows_the_majority_direction():
    chips = chip_sequence("01", lead=1, tail=0)
    delays = rise_fall_delays(chips, 0.03 * HALF_BIT, 0.06 * HALF_BIT)
    result = measure_dout(*synthetic_dout(chips, delays), chips, HALF_BIT, THRESHOLD)
    assert result.delay == pytest.approx(0.03 * HALF_BIT, abs=1e-12)
    assert result.pwd_pct == pytest.approx(3.0, abs=1e-6)


def test_known_answer_case_file_matches_generator():
    assert KNOWN_ANSWER.read_text() == known_answer_text()


def test_known_answer_through_cli():
    result = run_measure(KNOWN_ANSWER.parent)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "errors": 0, "delay_us": 2.25, "pwd_pct": 3.0, "pwd_worst_pulse": 0, "glitches": 0,
    }


def test_vdd_option_sets_the_threshold():
    result = run_measure(KNOWN_ANSWER.parent, "--vdd", "1.2", vdd=None)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["delay_us"] == 2.25


def test_envelope_as_dout_gives_half_an_edge_of_delay():
    points = np.array(envelope_pwl(SEGMENT, HALF_BIT, 100e-9))
    result = measure_dout(points[:, 0], VDD * points[:, 1], SEGMENT, HALF_BIT, THRESHOLD)
    assert result.delay == pytest.approx(50e-9, abs=1e-15)
    assert result.errors == 0
    assert result.pwd_pct == pytest.approx(0.0, abs=1e-6)


# WORST PULSE

@pytest.mark.parametrize("first, second, worst", [(0.04, 0.07, 3), (0.07, 0.04, 1)])
def test_worst_pulse_is_the_larger_deviation(first, second, worst):
    # pulse 1 long by first, pulse 3 short by second, the others exact
    delays = np.array([0.05, 0.05, 0.05 + first, 0.05 + first, 0.05 + first - second, 0.05 + first - second])
    result = measure_dout(*synthetic_dout(SEGMENT, delays * HALF_BIT), SEGMENT, HALF_BIT, THRESHOLD)
    assert result.pwd_pct == pytest.approx(7.0, abs=1e-6)
    assert result.worst_pulse == worst


@pytest.mark.parametrize("deviation, worst", [([4.0, 7.0], 1), ([7.0, 4.0], 0)])
def test_worst_pulse_on_arrays(deviation, worst):
    assert worst_pulse(deviation) == (worst, 7.0)


# CHIP ERRORS

@pytest.mark.parametrize("flipped", range(SEGMENT.size))
def test_one_flipped_chip_is_one_error(flipped):
    received = SEGMENT.copy()
    received[flipped] ^= 1
    result = measure_dout(*synthetic_dout(received, 0.04 * HALF_BIT), SEGMENT, HALF_BIT, THRESHOLD)
    assert result.errors == 1


def test_flipped_chip_loses_its_pulses():
    received = SEGMENT.copy()
    received[3] = 1
    result = measure_dout(*synthetic_dout(received, 0.04 * HALF_BIT), SEGMENT, HALF_BIT, THRESHOLD)
    assert result.delay == pytest.approx(0.04 * HALF_BIT, abs=1e-12)
    assert result.glitches == 1
    assert result.pwd_pct == pytest.approx(200.0)
    assert result.worst_pulse == 1


def test_stuck_low_counts_every_high_chip():
    time = np.array([0.0, SEGMENT.size * HALF_BIT])
    result = measure_dout(time, np.zeros(2), SEGMENT, HALF_BIT, THRESHOLD)
    assert result.errors == np.count_nonzero(SEGMENT) == 4
    assert np.isnan(result.delay)
    assert result.pwd_pct == pytest.approx(200.0)
    assert result.glitches == 0


def test_stuck_low_through_cli():
    result = run_measure(CASES / "stuck_low")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"errors": 4, "pwd_pct": 200.0, "pwd_worst_pulse": 1, "glitches": 0}
    assert "no dout edge matched" in result.stderr


def test_dout_too_short_for_the_last_chip():
    time, value = synthetic_dout(SEGMENT, 0.04 * HALF_BIT, end=9.2 * HALF_BIT)
    with pytest.raises(MeasureError, match="chip centres"):
        sample_chips(time, value, THRESHOLD, HALF_BIT, SEGMENT.size, 0.04 * HALF_BIT)


# GLITCHES
# A glitch flips dout for 0.3 us between its threshold crossings, against a
# 50 us half-bit, on the segment with every edge 4 % of a half-bit late.

GLITCH = 0.3e-6
GLITCH_RAMP = 20e-9


def clean_segment():
    return synthetic_dout(SEGMENT, 0.04 * HALF_BIT)


def glitched(start, width=GLITCH, trace=None):
    """dout flipped from start half-bits on for width seconds, threshold to threshold."""
    time, value = clean_segment() if trace is None else trace
    at = start * HALF_BIT
    glitch = at + np.array([-GLITCH_RAMP / 2, GLITCH_RAMP / 2, width - GLITCH_RAMP / 2, width + GLITCH_RAMP / 2])
    base = np.interp(at, time, value)
    order = np.searchsorted(time, glitch)
    return np.insert(time, order, glitch), np.insert(value, order, [base, VDD - base, VDD - base, base])


def start_artifact(time, value, fall=0.3):
    """dout high from the start and falling at fall half-bits, inside the lead chip."""
    edge = fall * HALF_BIT + np.array([-RAMP / 2, RAMP / 2])
    assert edge[-1] < time[1]
    return np.concatenate([[0.0], edge, time[1:]]), np.concatenate([[VDD, VDD, 0.0], value[1:]])


def test_glitches_count_from_the_first_expected_edge():
    expected_times = np.array([1.0, 2.0, 4.0]) * HALF_BIT
    unmatched = np.array([0.0, 0.99, 1.0, 3.2, 9.9]) * HALF_BIT
    assert count_glitches(expected_times, unmatched) == 3


def test_glitches_need_an_expected_edge():
    with pytest.raises(MeasureError, match="no edge"):
        count_glitches(np.array([]), np.array([0.5]))


@pytest.mark.parametrize("start", [1.2, 2.3, 3.2, 7.2, 9.7],
                         ids=["dip after the first edge", "after a matched edge", "up in a low pair",
                              "dip in a high pair", "in the tail chip"])
def test_glitch_between_centres_is_two_glitches(start):
    clean = measure_dout(*clean_segment(), SEGMENT, HALF_BIT, THRESHOLD)
    time, value = glitched(start)
    assert np.diff(find_crossings(time, value, THRESHOLD)[0]).min() == pytest.approx(GLITCH, abs=1e-12)

    result = measure_dout(time, value, SEGMENT, HALF_BIT, THRESHOLD)
    assert clean.glitches == 0
    assert result.glitches == 2
    assert result.errors == clean.errors == 0
    assert result.pwd_pct == clean.pwd_pct
    assert result.delay == clean.delay


def test_two_glitches_count_four():
    trace = glitched(3.2)
    result = measure_dout(*glitched(7.2, trace=trace), SEGMENT, HALF_BIT, THRESHOLD)
    assert result.glitches == 4
    assert result.errors == 0


def test_glitch_on_a_centre_is_an_error():
    result = measure_dout(*glitched(3.5, width=0.1 * HALF_BIT), SEGMENT, HALF_BIT, THRESHOLD)
    assert result.glitches == 2
    assert result.errors == 1


def test_start_artifact_is_no_glitch():
    time, value = start_artifact(*clean_segment())
    assert find_crossings(time, value, THRESHOLD)[0][0] == pytest.approx(0.3 * HALF_BIT, abs=1e-12)
    result = measure_dout(time, value, SEGMENT, HALF_BIT, THRESHOLD)
    assert result.glitches == 0
    assert result.errors == 0


def test_glitch_inside_the_lead_chip_is_no_glitch():
    # after the lead chip's centre, so the chip level is right as well
    result = measure_dout(*glitched(0.7), SEGMENT, HALF_BIT, THRESHOLD)
    assert result.glitches == 0
    assert result.errors == 0


def test_glitches_through_cli(tmp_path):
    time, value = glitched(3.2, trace=start_artifact(*clean_segment()))
    (tmp_path / "dout.txt").write_text(wrdata_text(time, value))
    result = run_measure(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "errors": 0, "delay_us": 2.0, "pwd_pct": 0.0, "pwd_worst_pulse": 0, "glitches": 2,
    }


def garbled_glitch_run(folder):
    """A glitched run with a letter O inside the value on line 6."""
    lines = wrdata_text(*glitched(3.2)).splitlines(keepends=True)
    time_text, value_text = lines[5].split()
    lines[5] = f" {time_text}  {value_text.replace('0', 'O', 1)} \n"
    (folder / "dout.txt").write_text("".join(lines))


def test_garbled_glitch_run_fails_in_the_cli(tmp_path):
    garbled_glitch_run(tmp_path)
    result = run_measure(tmp_path)
    assert result.returncode == 2
    assert f"{tmp_path / 'dout.txt'}:6: not two numbers" in result.stderr
    assert result.stdout == ""


def test_garbled_glitch_run_is_refused(tmp_path):
    garbled_glitch_run(tmp_path)
    with pytest.raises(MeasureError, match=r"dout\.txt:6: not two numbers"):
        read_run_dout(tmp_path / "dout.txt", VDD, 0.0)


# BAD INPUT

@pytest.mark.parametrize("case, message", [
    ("empty", "dout.txt: empty file"),
    ("garbled", "dout.txt:4: not two numbers"),
    ("one_column", "dout.txt:1: header needs two columns"),
    ("one_row", "needs at least two data rows, found 1"),
    ("short_row", "dout.txt:3: row needs two columns"),
    ("no_header", "dout.txt:1: numbers where the header should be"),
    ("nan_value", "dout.txt:3: not a finite number"),
    ("time_back", "dout.txt:4: time 1e-06 s does not increase"),
])
def test_bad_file_is_refused(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / case / "dout.txt")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "dout.txt")


@pytest.mark.parametrize("case, message", [
    ("empty", "empty file"),
    ("garbled", "dout.txt:4: not two numbers"),
    ("one_column", "dout.txt:1: header needs two columns"),
    ("one_row", "at least two data rows"),
])
def test_cli_fails_on_bad_file(case, message):
    result = run_measure(CASES / case)
    assert result.returncode == 2
    assert str(CASES / case / "dout.txt") in result.stderr
    assert message in result.stderr
    assert result.stdout == ""


def test_cli_fails_on_missing_file(tmp_path):
    result = run_measure(tmp_path)
    assert result.returncode == 2
    assert f"{tmp_path / 'dout.txt'}: cannot read" in result.stderr
    assert result.stdout == ""


def test_cli_fails_without_supply():
    result = run_measure(KNOWN_ANSWER.parent, vdd=None)
    assert result.returncode == 2
    assert "SIGNOFF_VDD" in result.stderr
    assert result.stdout == ""


# LATE START AND PREFIX

def shifted_known_answer(folder, start, ahead_level):
    delays = rise_fall_delays(SEGMENT, 0.03 * HALF_BIT, 0.06 * HALF_BIT)
    time, value = synthetic_dout(SEGMENT, delays)
    # a wrong earlier phase, so a window that leaks it fails the figures
    ahead = np.linspace(0, start, 50, endpoint=False)
    ahead_value = np.where((ahead // HALF_BIT) % 2 == 0, VDD * ahead_level, 0.0)
    text = "time v(dout)\n" + "".join(
        f"{t:.9e} {v:.6e}\n" for t, v in zip(np.concatenate([ahead, time + start]),
                                              np.concatenate([ahead_value, value])))
    (folder / "dout.txt").write_text(text)


def test_start_skips_an_earlier_phase(tmp_path):
    shifted_known_answer(tmp_path, 7 * HALF_BIT, 1.0)
    result = run_measure(tmp_path, "--start", str(7 * HALF_BIT), "--prefix", "late_")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["late_errors"] == 0
    assert found["late_delay_us"] == pytest.approx(0.045 * HALF_BIT * 1e6, abs=1e-6)
    assert found["late_pwd_pct"] == pytest.approx(3.0, abs=1e-3)
    assert set(found) == {"late_errors", "late_delay_us", "late_pwd_pct", "late_pwd_worst_pulse", "late_glitches"}


def test_start_of_zero_counts_the_earlier_phase(tmp_path):
    shifted_known_answer(tmp_path, 7 * HALF_BIT, 1.0)
    result = run_measure(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["errors"] > 0


def test_start_past_the_data_fails(tmp_path):
    shifted_known_answer(tmp_path, 7 * HALF_BIT, 0.0)
    result = run_measure(tmp_path, "--start", "1")
    assert result.returncode == 2
    assert "after the pattern start" in result.stderr


def test_prefix_must_be_a_plain_name(tmp_path):
    shifted_known_answer(tmp_path, 0, 0.0)
    result = run_measure(tmp_path, "--prefix", "a = 1\nerrors")
    assert result.returncode == 2
    assert "not a plain name" in result.stderr
