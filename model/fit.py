import json
import math

from characterise import (
    LARGE_OVERDRIVE, RANGES, RATES, STEP_OVERDRIVE, CharacteriseError, detector_deck, fit_detector, hold_curve, integrated_noise,
    noise_deck, preamp_deck, run_deck, schmitt_deck, slicer_deck,
)
from envelope import fit_output_capacitance, model_cards

# Lowest noise frequency, in bit rates. Wander slower than a hundred bits
# acts on a decision as a slow offset, which the offset rows bound.
NOISE_LOW = 0.01


def operating_common_mode(block, amplitude=0.1):
    """thr under Manchester data at the given peak, the slicer's common mode there."""
    mean = 0.5 * (block["hold_quiet"] + hold_curve(amplitude, block["hold_quiet"], block["gain"], block["knee"]))
    return block["divide"] * mean + block["lift"]


def fit_range(site, name, level):
    folder = site["folder"]
    figures, work = run_deck(folder, f"detector_{name}", detector_deck(site, level),
                             expect=("hold_quiet", "thr_quiet", "divide", "tau_average"))
    block = fit_detector(figures, work)
    block.update(divide=figures["divide"], tau_average=figures["tau_average"])
    block["lift"] = figures["thr_quiet"] - figures["divide"] * figures["hold_quiet"]
    common_mode = operating_common_mode(block)
    block["common_mode"] = common_mode

    figures, _ = run_deck(folder, f"preamp_{name}", preamp_deck(site, level, common_mode),
                          expect=("gm", "source", "sink", "offset"))
    if min(figures["gm"], figures["source"], figures["sink"]) <= 0:
        raise CharacteriseError(f"preamp {name}: gm, source and sink must be positive, got {figures}")
    block.update(gm=figures["gm"], source=figures["source"], sink=figures["sink"], offset=figures["offset"])

    delays = ("delay_rise_small", "delay_fall_small", "delay_rise_large", "delay_fall_large")
    figures, _ = run_deck(folder, f"slicer_{name}", slicer_deck(site, level, common_mode, RATES[name]),
                          expect=("out_low", "out_high", "gain") + delays)
    if min(figures[key] for key in delays) <= 0:
        raise CharacteriseError(f"slicer {name}: dout did not switch on a step")
    block.update(out_low=figures["out_low"], out_high=figures["out_high"], gain_dc=figures["gain"],
                 step_rise=figures["delay_rise_small"], step_fall=figures["delay_fall_small"])

    # Delay = tau_delay + a / I(overdrive) on each edge, from the two overdrives
    def current(overdrive, limit):
        return limit * math.tanh(block["gm"] * overdrive / limit)

    lags = []
    for edge, limit in (("rise", block["source"]), ("fall", block["sink"])):
        small, large = 1 / current(STEP_OVERDRIVE, limit), 1 / current(LARGE_OVERDRIVE, limit)
        slew = (figures[f"delay_{edge}_small"] - figures[f"delay_{edge}_large"]) / (small - large)
        lags.append(figures[f"delay_{edge}_small"] - slew * small)
    block["tau_delay"] = max(0.0, 0.5 * sum(lags))
    return block


def fit_schmitt(site):
    figures, _ = run_deck(site["folder"], "schmitt", schmitt_deck(site), expect=("trip_up", "trip_down"))
    return {"centre": 0.5 * (figures["trip_up"] + figures["trip_down"]),
            "hysteresis": figures["trip_up"] - figures["trip_down"]}


def fit_model(site):
    """Every model parameter at the site's corner, from block runs of the transistor netlist."""
    parameters = {name: fit_range(site, name, level) for name, level in RANGES.items()}
    parameters["schmitt"] = fit_schmitt(site)
    vdd = site["vdd"]

    for name in RANGES:
        parameters[name].update(c_rise=50e-15, c_fall=50e-15)
    for name, level in RANGES.items():
        block = parameters[name]

        def cards_with(c_rise, c_fall, block=block):
            saved = block["c_rise"], block["c_fall"]
            block["c_rise"], block["c_fall"] = c_rise, c_fall
            text = model_cards(parameters, vdd)
            block["c_rise"], block["c_fall"] = saved
            return text

        c_rise, c_fall = fit_output_capacitance(site["folder"], cards_with, level, vdd, block["common_mode"],
                                                RATES[name], block["step_rise"], block["step_fall"])
        block.update(c_rise=float(c_rise), c_fall=float(c_fall))

        # input noise over the model's bandwidth, the preamp's unity-gain frequency
        block["bandwidth"] = block["gm"] / (math.pi * (block["c_rise"] + block["c_fall"]))
        _, work = run_deck(site["folder"], f"noise_{name}",
                           noise_deck(site, level, block["common_mode"], block["offset"], block["gm"] / 10))
        block["noise"] = integrated_noise(work, NOISE_LOW * RATES[name], block["bandwidth"])

    (site["folder"] / "parameters.json").write_text(json.dumps(parameters, indent=1))
    (site["folder"] / "uluwa_model.cards").write_text(model_cards(parameters, vdd) + "\n")
    return parameters
