import numpy as np

from characterise import STEP_EDGE, STEP_OVERDRIVE, CharacteriseError, read_columns, run_deck

# MODEL CARDS

def model_cards(parameters, vdd):
    """The .model lines of every block, from the fitted parameters of both ranges."""
    def card(name, kind, values):
        text = " ".join(f"{key}={value:.9g}" for key, value in values.items())
        return f".model {name} {kind} {text}"

    def ranges(**names):
        """Model parameter NAME_slow and NAME_fast from the fitted figure of each range."""
        return {f"{name}_{span}": parameters[span][figure]
                for name, figure in names.items() for span in ("slow", "fast")}

    schmitt = parameters["schmitt"]
    return "\n".join([
        card("coil_model", "coil_envelope", {"amplitude": 0.1, "tau": parameters["slow"]["tank_tau"]}),
        card("detector_model", "uluwa_detector_envelope", {"vdd": vdd, **ranges(
            hold_quiet="hold_quiet", gain="gain", knee="knee", tau_rise="tau_rise", slope="slope",
            floor="floor_width", tau_string="tau_string")}),
        card("averager_model", "uluwa_averager_envelope", {"vdd": vdd, **ranges(
            tau_filter="tau_filter", divide="divide", lift="lift", tau="tau_average")}),
        card("preamp_model", "uluwa_preamp_envelope", {"vdd": vdd, **ranges(
            gm="gm", source="source", sink="sink", offset="offset", gain="gain_dc", out_low="out_low",
            out_high="out_high", c_rise="c_rise", c_fall="c_fall", tau_delay="tau_delay")}),
        card("schmitt_model", "uluwa_schmitt_envelope", {
            "vdd": vdd, "centre": schmitt["centre"], "hysteresis": schmitt["hysteresis"],
        }),
    ])


# DECKS

def pwl_text(points):
    pairs = [f"{t:.9g} {v:.9g}" for t, v in points]
    return "\n".join("+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))


def chain_deck(cards, reader_points, level, vdd, amplitude, stop, largest_step, noise=None, seed=1):
    """The model chain from the reader's envelope to dout. noise is (sigma, interval) or None."""
    if noise is None:
        noise_line = "vnoise sig noisy 0"
    else:
        sigma, interval = noise
        noise_line = f"vnoise noisy sig dc 0 trrandom(2 {interval:.6g} 0 {sigma:.6g} 0)"
    return f"""model chain
.param vdd={vdd:.6g}
vreader reader 0 pwl(
{pwl_text(reader_points)})
vfast fast 0 {level * vdd:.6g}
ncoil reader peak coil_model amplitude={amplitude:.9g}
ndetector peak fast thr hold detector_model
naverager hold fast sig thr averager_model
{noise_line}
npreamp noisy thr fast out preamp_model
nschmitt out dout schmitt_model
{cards}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setseed {seed}
save v(dout)
tran {largest_step / 10:.6g} {stop:.9g} 0 {largest_step:.6g}
wrdata dout.txt v(dout)
.endc
.end
"""


def step_deck(cards, level, vdd, common_mode, rate):
    half = 0.5 / rate
    first, second, stop = half, 3 * half, 5 * half
    return f"""model slicer step
.param vdd={vdd:.6g}
vfast fast 0 {level * vdd:.6g}
vcm inn 0 {common_mode:.9g}
vstep inp inn pwl(0 {-STEP_OVERDRIVE:g} {first:.9g} {-STEP_OVERDRIVE:g} {first + STEP_EDGE:.9g} {STEP_OVERDRIVE:g}
+ {second:.9g} {STEP_OVERDRIVE:g} {second + STEP_EDGE:.9g} {-STEP_OVERDRIVE:g})
npreamp inp inn fast out preamp_model
nschmitt out dout schmitt_model
{cards}
.control
set num_threads=1
tran 1n {stop:.9g} 0 {half / 2000:.6g}
let rise = -1
let fall = -1
meas tran rise when v(dout)={vdd / 2:.6g} rise=1 from={first:.9g} > /dev/null
meas tran fall when v(dout)={vdd / 2:.6g} fall=1 from={second:.9g} > /dev/null
let delay_rise = rise - {first + STEP_EDGE / 2:.9g}
let delay_fall = fall - {second + STEP_EDGE / 2:.9g}
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"
.endc
.end
"""


def run_chain(folder, name, cards, reader_points, level, vdd, amplitude, stop, largest_step, noise=None, seed=1):
    text = chain_deck(cards, reader_points, level, vdd, amplitude, stop, largest_step, noise, seed)
    _, work = run_deck(folder, name, text)
    time, dout = read_columns(work / "dout.txt", 2)
    return time, dout


def fit_output_capacitance(folder, cards_with, level, vdd, common_mode, rate, target_rise, target_fall):
    """c_rise and c_fall that give the model's step delays the transistors' values, a secant on each."""
    targets = np.array([target_rise, target_fall])

    def delays(capacitance, tag):
        figures, _ = run_deck(folder, f"step_{level}_{tag}",
                              step_deck(cards_with(*capacitance), level, vdd, common_mode, rate),
                              expect=("delay_rise", "delay_fall"))
        result = np.array([figures["delay_rise"], figures["delay_fall"]])
        if min(result) <= 0:
            raise CharacteriseError(f"model step {level}_{tag}: dout did not switch")
        return result

    points = [(c, delays(c, i)) for i, c in enumerate((np.array([20e-15, 20e-15]), np.array([200e-15, 200e-15])))]
    for attempt in range(5):
        (c1, d1), (c2, d2) = points[-2], points[-1]
        slope = np.where(d2 != d1, (c2 - c1) / np.where(d2 != d1, d2 - d1, 1), 0)
        c_next = np.maximum(c2 + (targets - d2) * slope, 1e-16)
        points.append((c_next, delays(c_next, attempt + 2)))
        if np.all(np.abs(points[-1][1] - targets) < 0.005 * targets):
            break
    capacitance, result = min(points, key=lambda point: float(np.max(np.abs(point[1] - targets) / targets)))
    if np.any(np.abs(result - targets) > 0.05 * targets):
        raise CharacteriseError(f"output fit for level {level}: step delays {result} s against {targets} s")
    return capacitance
