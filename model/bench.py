import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise import RANGES, RATES, ROOT, CharacteriseError, corner, hold_curve, read_columns, run_deck
from envelope import model_cards, run_chain
from fit import fit_model
from uluwa.measure import MeasureError, measure_dout, window_from
from uluwa.pattern import chip_sequence, envelope_pwl

# The chain benches' pattern segment, amplitude and edges
SEGMENT = "0110"
AMPLITUDE = 0.0975
EDGE = 100e-9

# Manchester zeros ahead of the model's segment. The model starts from quiet,
# and 30 bits, five time constants at ss_0c_1v08, settle its averager to
# within 1%.
SETTLING_BITS = 30

# The transistor runs of the comparison, with the start of their segment
TRANSISTOR_RUNS = {"slow": ("rx10k_100mv.sp", 0.0), "fast": ("rx100k_100mv.sp", 80e-6)}


def segment_delay(time, dout, start, rate, vdd):
    chips = chip_sequence(SEGMENT, lead=1, tail=1)
    time, dout = window_from(time, dout, start)
    result = measure_dout(time, dout, chips, 0.5 / rate, vdd / 2)
    if not math.isfinite(result.delay):
        raise CharacteriseError("no dout edge matched the pattern segment")
    return result


def model_segment(site, cards, name, level):
    rate = RATES[name]
    half = 0.5 / rate
    chips = chip_sequence(SEGMENT, lead=1, tail=1, preamble=SETTLING_BITS)
    points = envelope_pwl(chips, half, EDGE)
    stop = chips.size * half
    time, dout = run_chain(site["folder"], f"chain_{name}", cards, points, level, site["vdd"], AMPLITUDE, stop,
                           half / 200)
    return segment_delay(time, dout, 2 * SETTLING_BITS * half, rate, site["vdd"])


def expand(text):
    """The deck with $ROOT put in, and the project's own includes written out."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            lines.append(expand(Path(words[1]).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def transistor_segment(site, name):
    deck_name, start = TRANSISTOR_RUNS[name]
    lines = (ROOT / "benches" / deck_name).read_text().splitlines()
    body = expand("\n".join(line for line in lines[1:] if line.strip().lower() != ".end"))
    text = f"{lines[0]}\n.include {site['header']}\n.include {site['netlist']}\n{body}\n.end\n"
    _, work = run_deck(site["folder"], f"transistor_{name}", text)
    time, dout = read_columns(work / "dout.txt", 2)
    return segment_delay(time, dout, start, RATES[name], site["vdd"])


def print_fitted(parameters):
    for name, rate in (("slow", "10k"), ("fast", "100k")):
        block = parameters[name]
        hold_100mv = hold_curve(0.1, block["hold_quiet"], block["gain"], block["knee"])
        print(f"hold_100mv_{rate}_mv = {hold_100mv * 1e3:.4g}")
        print(f"hold_500mv_{rate}_mv = {hold_curve(0.5, block['hold_quiet'], block['gain'], block['knee']) * 1e3:.4g}")
        print(f"rise_tau_{rate}_us = {block['tau_rise'] * 1e6:.4g}")
        print(f"fall_slope_{rate}_v_per_us = {block['slope'] * 1e-6:.4g}")
        print(f"filter_tau_{rate}_ns = {block['tau_filter'] * 1e9:.4g}")
        print(f"average_tau_{rate}_bits = {block['tau_average'] * RATES[name]:.4g}")
        print(f"lift_{rate}_mv = {(block['divide'] * block['hold_quiet'] + block['lift'] - block['hold_quiet']) * 1e3:.4g}")
        print(f"gm_{rate}_ns = {block['gm'] * 1e9:.4g}")
        print(f"offset_{rate}_mv = {block['offset'] * 1e3:.4g}")
        print(f"c_rise_{rate}_ff = {block['c_rise'] * 1e15:.4g}")
        print(f"c_fall_{rate}_ff = {block['c_fall'] * 1e15:.4g}")
        print(f"lag_{rate}_us = {block['tau_delay'] * 1e6:.4g}")
        print(f"step_delay_{rate}_us = {0.5 * (block['step_rise'] + block['step_fall']) * 1e6:.4g}")
        print(f"noise_{rate}_uv = {block['noise'] * 1e6:.4g}")
    print(f"hysteresis_mv = {parameters['schmitt']['hysteresis'] * 1e3:.4g}")


def main():
    parser = argparse.ArgumentParser(description="Fit the envelope model at the corner and run it on the pattern.")
    parser.add_argument("--fit", action="store_true",
                        help="stop after the fitted figures, before the model and transistor chain runs")
    arguments = parser.parse_args()

    site = corner()
    parameters = fit_model(site)
    print_fitted(parameters)
    if arguments.fit:
        return 0
    cards = model_cards(parameters, site["vdd"])

    # MODEL ON THE PATTERN SEGMENT
    errors = []
    for name, level in RANGES.items():
        rate = "10k" if name == "slow" else "100k"
        model = model_segment(site, cards, name, level)
        print(f"model_errors_{rate} = {model.errors}")
        print(f"model_pwd_{rate}_pct = {model.pwd_pct:.4g}")
        print(f"model_delay_{rate}_us = {model.delay * 1e6:.4g}")

        # The comparison runs at the typical process only, where the
        # specification compares the model with the transistors.
        if site["process"] == "tt":
            transistor = transistor_segment(site, name)
            print(f"transistor_delay_{rate}_us = {transistor.delay * 1e6:.4g}")
            errors.append(abs(model.delay - transistor.delay) / transistor.delay * 100)
    if errors:
        print(f"delay_error_pct = {max(errors):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
