import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from uluwa.ber import count_bit_errors
from uluwa.measure import MeasureError, expected_edges, measure_dout, read_wrdata, window_from
from uluwa.pattern import chip_sequence, hex_to_bits

# FRAME
WAKE_HEX = "C5A9"
PREAMBLE = 26
LEAD, TAIL = 2, 1
CONFIG = "uluwa_records"
LIMITS = Path("signoff/uluwa.limits.toml")
RUNS = Path("build/signoff")
TIMES = Path("build/pattern")
# bench, bit rate, range
BENCHES = [
    ("frame_10k_100mv", 10e3, "10 kb/s, fast low"),
    ("frame_100k_100mv", 100e3, "100 kb/s, fast high"),
    ("frame_10k_500mv", 10e3, "10 kb/s, fast low"),
    ("frame_100k_500mv", 100e3, "100 kb/s, fast high"),
]


class RecordError(RuntimeError):
    pass


# ONE RUN

@dataclass
class Run:
    bench: str
    corner: str
    rate: float
    range: str
    folder: Path
    amplitude: str = "not printed"
    cpu: str = "not timed"
    failure: str = ""
    errors: int = 0
    bit_errors: int = 0
    invalid_bits: int = 0
    glitches: int = 0
    pwd_pct: float = 0.0
    pattern_pwd_pct: float = 0.0
    worst: str = ""
    decoded: str = ""


def chip_place(chip, pattern_bits):
    if chip < LEAD:
        return f"lead chip {chip}"
    bit = (chip - LEAD) // 2
    if bit < PREAMBLE:
        return f"preamble bit {bit}"
    if bit < PREAMBLE + pattern_bits:
        return f"pattern bit {bit - PREAMBLE}"
    return "tail chip"


def pulse_place(index, chips, half_bit, pattern_bits):
    """Where pulse index (between expected edges index and index + 1) lies in the frame."""
    times, directions = expected_edges(chips, half_bit)
    first = int(round(times[index] / half_bit))
    last = int(round(times[index + 1] / half_bit)) - 1
    level = "high" if directions[index] > 0 else "low"
    span = "1 chip" if last == first else f"{last - first + 1} chips"
    start, end = chip_place(first, pattern_bits), chip_place(last, pattern_bits)
    where = start if start == end else f"{start} to {end}"
    return f"pulse {index}, {level}, {span} from {times[index] * 1e6:g} us, {where}"


def printed_figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, flags=re.MULTILINE)
    return found[-1] if found else None


def log_errors(log):
    lines = [line.strip() for line in log.splitlines() if re.search(r"\berror\b", line, flags=re.IGNORECASE)]
    return lines[:3]


def read_run(bench, rate, range_text, corner, vdd):
    # one --out folder a run, see make pattern
    folder = RUNS / f"{CONFIG}.sim.{bench}.{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise RecordError(f"run folder {folder} is missing (make pattern runs it)")
    run = Run(bench, corner, rate, range_text, folder)

    log_path = folder / "run.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    peak = printed_figure(log, "vdet_pk_mv")
    if peak is not None:
        run.amplitude = f"{float(peak):.1f} mV"
    time_path = TIMES / f"{bench}.{corner}.cpu"
    if time_path.exists():
        fields = time_path.read_text().split()
        try:
            run.cpu = f"{(float(fields[0]) + float(fields[1])) / 60:.1f} min"
        except (IndexError, ValueError):
            run.cpu = f"unreadable ({time_path})"

    pattern = hex_to_bits(WAKE_HEX)
    sent = "0" * PREAMBLE + pattern
    chips = chip_sequence(sent, LEAD, TAIL)
    half_bit = 0.5 / rate
    try:
        time, value = read_wrdata(folder / "dout.txt")
        measured = measure_dout(time, value, chips, half_bit, vdd / 2)
        counted = count_bit_errors(time, value, sent, half_bit, vdd / 2, LEAD, TAIL)

        # the wake pattern alone, measured as the chain benches measure their
        # segment, from the last preamble chip on
        start = (LEAD + 2 * PREAMBLE - 1) * half_bit
        pattern_only = measure_dout(*window_from(time, value, start), chip_sequence(pattern, 1, TAIL),
                                    half_bit, vdd / 2)
    except MeasureError as error:
        reasons = [str(error)] + [f"run.log: {line}" for line in log_errors(log)]
        if not log:
            reasons.append("no run.log")
        run.failure = ". ".join(reasons)
        return run

    run.errors = measured.errors
    run.glitches = measured.glitches
    run.pwd_pct = measured.pwd_pct
    run.pattern_pwd_pct = pattern_only.pwd_pct
    run.worst = pulse_place(measured.worst_pulse, chips, half_bit, len(pattern))
    run.bit_errors = counted.bit_errors
    run.invalid_bits = counted.invalid_bits
    run.decoded = counted.decoded
    return run


# DOCUMENT

def grouped(bits):
    preamble, pattern = bits[:PREAMBLE], bits[PREAMBLE:]
    groups = [preamble[i:i + 8] for i in range(0, len(preamble), 8)]
    groups += [pattern[i:i + 4] for i in range(0, len(pattern), 4)]
    return " ".join(groups)


def simple_table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return lines + [rule]


def status(run):
    if run.failure:
        return "run failed"
    if run.errors or run.bit_errors:
        return "errors"
    return "recovered"


def run_section(run, sent):
    title = f"{run.bench} at {run.corner}"
    lines = [title, "-" * len(title), ""]
    rows = [
        ["Corner", run.corner],
        ["Range", run.range],
        ["Amplitude at the detector", run.amplitude],
        ["Status", status(run)],
    ]
    if run.failure:
        rows.append(["Failure", run.failure])
    else:
        rows += [
            ["Half-bit errors", run.errors],
            ["Bit errors", f"{run.bit_errors} of {len(sent)}"],
            ["Invalid bits", run.invalid_bits],
            ["Glitches", run.glitches],
            ["pwd_pct", f"{run.pwd_pct:.3f}"],
            ["Worst pulse", run.worst],
            ["pwd_pct of the wake pattern alone", f"{run.pattern_pwd_pct:.3f}"],
        ]
    rows += [["CPU time", run.cpu], ["Run folder", run.folder]]
    lines += simple_table(["Figure", "Value"], rows) + [""]
    if not run.failure:
        marks = "".join("^" if got != want else " " for got, want in zip(run.decoded, sent))
        lines += ["::", "", f"   sent     {grouped(sent)}", f"   decoded  {grouped(run.decoded)}"]
        if marks.strip():
            lines.append(f"   wrong    {grouped(marks)}".rstrip())
        lines.append("")
    return lines


def summary_row(run):
    if run.failure:
        return [run.bench, run.corner, run.amplitude, "run failed", "", "", "", "", run.cpu]
    return [run.bench, run.corner, run.amplitude, run.errors, run.bit_errors, run.glitches, f"{run.pwd_pct:.3f}",
            f"{run.pattern_pwd_pct:.3f}", run.cpu]


def document(runs):
    sent = "0" * PREAMBLE + hex_to_bits(WAKE_HEX)
    lines = [
        "Wake frame record",
        "=================",
        "",
        "We run the whole receiver chain on transistors through one complete wake",
        "frame, starting from quiet with the averager at its quiet level. The frame",
        f"holds {LEAD} quiet lead chips, {PREAMBLE} preamble bits (Manchester zeros), the wake",
        f"pattern 0x{WAKE_HEX} sent MSB first, and {TAIL} quiet tail chip, at 100 mV and at 0.5 V",
        "peak at the detector. Each bench of signoff/records/uluwa_records.toml runs",
        "at the three main corners. The pattern pwd_pct of every run must stay within",
        "the 10% limit of the pulse-width rows, and we aim at 8%.",
        "",
        "These figures come from ``make pattern``, with the drawn preamp core",
        "extracted, since the configuration simulates the extracted core (its",
        "parallel fingers merged) with the other blocks as schematics.",
        "",
        "How we read the figures",
        "-----------------------",
        "",
        "- Half-bit errors are the chips of the whole frame, lead and tail included,",
        "  that dout gets wrong at their centres after the median edge delay",
        "  (``python3 -m uluwa.measure``).",
        f"- Bit errors count all {len(sent)} bits of the frame (``python3 -m uluwa.ber``). A bit whose",
        "  two chips are equal is invalid, shown as x, and counts as an error.",
        "- Glitches are the dout edges from the first expected edge on that match",
        "  no expected edge. A short glitch between two chip centres changes",
        "  neither the half-bit errors nor pwd_pct, so it shows only here.",
        "- pwd_pct is the largest deviation of a pulse between two expected edges",
        "  from its nominal width, in percent of a half-bit. Pulses are numbered from",
        "  0, and bits from 0 within the preamble and within the pattern. The",
        "  pattern pwd_pct reads the 16 pattern bits alone, from the last preamble",
        "  chip on, as the chain benches read their segment. The first pulses of",
        "  the preamble are long while the averager settles from quiet.",
        "- CPU time is user plus system time of the run's ``signoff sim``.",
        "- A run that gave no readable dout stays in the record as a failed run.",
        "",
        "Summary",
        "-------",
        "",
    ]
    lines += simple_table(
        ["Bench", "Corner", "Amplitude", "Half-bit errors", "Bit errors", "Glitches", "pwd_pct", "Pattern pwd_pct",
         "CPU time"],
        [summary_row(run) for run in runs],
    )
    lines.append("")
    for run in runs:
        lines += run_section(run, sent)
    return "\n".join(lines).rstrip() + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m uluwa.record",
        description="Write the wake frame record from the run folders of make pattern.",
    )
    parser.add_argument("--output", type=Path, default=Path("doc/pattern_record.rst"), help="record to write")
    args = parser.parse_args(argv)

    try:
        corners = tomllib.loads(LIMITS.read_text())["corner"]
        runs = [read_run(bench, rate, range_text, corner["name"], corner["vdd"])
                for bench, rate, range_text in BENCHES for corner in corners]
    except (OSError, KeyError, tomllib.TOMLDecodeError, RecordError) as error:
        print(f"uluwa.record: {error}", file=sys.stderr)
        return 2

    args.output.write_text(document(runs))
    failed = [f"{run.bench} at {run.corner}" for run in runs if run.failure]
    if failed:
        print(f"uluwa.record: {args.output} records failed runs: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
