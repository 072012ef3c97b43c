import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")

# Coil and match of the benches: Q = 20 at 13.56 MHz
CARRIER = 13.56e6
TANK_TAU = 2 * 20 / (2 * math.pi * CARRIER)

# Ideal steps of the slicer fit, about the common mode of the 100 mV runs
STEP_OVERDRIVE = 20e-3
LARGE_OVERDRIVE = 60e-3
STEP_EDGE = 100e-9

RANGES = {"slow": 0, "fast": 1}
RATES = {"slow": 10e3, "fast": 100e3}

# Detector bursts, in units of the 100 mV carrier: level, on time, off time
BURSTS = [(0.3, 4e-6, 6e-6), (0.5, 4e-6, 6e-6), (1.0, 4e-6, 6e-6), (2.0, 4e-6, 6e-6), (5.25, 4e-6, 8e-6)]
FIRST_EMF = 0.1 / 18


class CharacteriseError(RuntimeError):
    pass


# RUNNING NGSPICE

def corner():
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise CharacteriseError(f"{missing.args[0]} is not set; run this through signoff") from None


def run_deck(folder, name, text, expect=()):
    """Run one deck in its own folder and return the figures that it echoes."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or errors:
        raise CharacteriseError(f"{deck}: ngspice failed ({errors[0] if errors else 'exit ' + str(result.returncode)})")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"{deck}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [key for key in expect if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise CharacteriseError(f"{deck}: no figure for {', '.join(missing)}")
    return figures, work


def read_columns(path, count):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != count or data.shape[0] < 10:
        raise CharacteriseError(f"{path}: expected {count} columns of data, found shape {data.shape}")
    return data.T


def cell_includes(site):
    return f".include {site['header']}\n.include {site['netlist']}\n"


# DETECTOR AND AVERAGER

def burst_envelope():
    """PWL of the burst envelope and the on and off times of each burst."""
    points = [(0.0, 0.0)]
    times = []
    t = 2e-6
    for level, on, off in BURSTS:
        points += [(t, 0.0), (t + STEP_EDGE, level), (t + on, level), (t + on + STEP_EDGE, 0.0)]
        times.append((level, t, t + on, t + on + off))
        t += on + off
    text = " ".join(f"{time:.9g} {value:g}" for time, value in points)
    return f"venvelope envelope 0 pwl({text})", times, t


def detector_deck(site, level):
    envelope, _, stop = burst_envelope()
    rate = RATES["fast" if level else "slow"]
    return f"""model fit, detector and averager
{cell_includes(site)}.param vtarget=0.1 fastlevel={level} stoptime={stop:.9g} maxstep=20n duty=0
.param toggle_one=1 toggle_two=2 halfbit={0.5 / rate:g} drift_from=0 drift_to=0
.include {ROOT}/ip/uluwa.sp
.include {ROOT}/benches/fixtures/coil.sp
.include {ROOT}/benches/fixtures/receiver.sp
{envelope}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_in) v(xdut.hold) v(xdut.thr) v(xdut.sig) v(xdut.park)

* QUIET LEVELS
alterparam steady = 0
alterparam pattern = 1
alterparam emf = {FIRST_EMF:.9g}
reset
op
let hold_quiet = v(xdut.hold)
let thr_quiet = v(xdut.thr)
set thr_value = $&thr_quiet
let park_quiet = v(xdut.park)
set park_value = $&park_quiet
echo "hold_quiet = $&hold_quiet"
echo "thr_quiet = $&thr_quiet"

* AVERAGER
* hold forced at the level of the 100 mV runs, with 1 V of AC on it
alterparam rforce = 1
alterparam vforce = 0.04
alterparam forceac = 1
reset
ac lin 1 {rate / 500:g} {rate / 500:g}
let ratio = v(xdut.thr) / v(xdut.hold)
let divide = real(ratio)
let tau_average = -imag(ratio) / real(ratio) / (2 * pi * {rate / 500:g})
echo "divide = $&divide"
echo "tau_average = $&tau_average"
alterparam forceac = 0
alterparam rforce = 1e15

* BURSTS FROM QUIET
alterparam thr0 = $thr_value
alterparam park0 = $park_value
reset
tran 2n {stop:.9g} 0 20n
wrdata bursts.txt v(rf_in) v(xdut.hold) v(xdut.thr) v(xdut.sig)
.endc
.end
"""


def carrier_envelope(time, rf_in):
    """Peak of each carrier cycle, at the cycle's centre."""
    period = 1 / CARRIER
    edges = np.arange(time[0], time[-1], period)
    index = np.searchsorted(time, edges)
    peaks = np.maximum.reduceat(rf_in, index[:-1]) if index.size > 1 else np.array([])
    return edges[:-1] + period / 2, peaks


def first_crossing(time, value, level, after, rising):
    keep = time >= after
    t, v = time[keep], value[keep]
    hits = np.flatnonzero(v >= level) if rising else np.flatnonzero(v <= level)
    if hits.size == 0 or hits[0] == 0:
        raise CharacteriseError(f"no {'rise' if rising else 'fall'} through {level:.4g} V after {after:.4g} s")
    k = hits[0]
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def hold_curve(amplitude, hold_quiet, gain, knee):
    return hold_quiet + gain * amplitude ** 2 / (amplitude + knee)


def fit_hold_curve(amplitudes, holds, hold_quiet):
    """gain and knee of H(A) = hold_quiet + gain A^2 / (A + knee), least squares in hold."""
    amplitudes = np.asarray(amplitudes)
    rise = np.asarray(holds) - hold_quiet
    best = None
    for knee in np.geomspace(1e-3, 2.0, 400):
        shape = amplitudes ** 2 / (amplitudes + knee)
        gain = float(shape @ rise / (shape @ shape))
        error = float(np.sum((gain * shape - rise) ** 2))
        if best is None or error < best[0]:
            best = (error, gain, knee)
    return best[1], best[2]


def simulate_rise(start_hold, target, tau_rise, tau_tank, amplitude, curve, stop, step=2e-9):
    """hold of the model detector after a carrier step, bleed neglected."""
    times = np.arange(0.0, stop, step)
    peak = amplitude * (1 - np.exp(-np.maximum(times - STEP_EDGE / 2, 0) / tau_tank))
    hold = np.empty_like(times)
    value = start_hold
    for k, a in enumerate(peak):
        value += step * max(curve(a) - value, 0.0) / tau_rise
        hold[k] = value
    return times, hold


def fit_detector(figures, work):
    time, rf_in, hold, thr, sig = read_columns(work / "bursts.txt", 5)
    _, bursts, _ = burst_envelope()
    centres, peaks = carrier_envelope(time, rf_in)
    hold_quiet = figures["hold_quiet"]

    amplitudes, levels = [], []
    for _, start, end, _ in bursts:
        window = (centres > end - 1e-6) & (centres < end)
        amplitudes.append(float(np.mean(peaks[window])))
        levels.append(float(np.mean(hold[(time > end - 0.5e-6) & (time < end)])))
    gain, knee = fit_hold_curve(amplitudes, levels, hold_quiet)

    def curve(a):
        return hold_curve(a, hold_quiet, gain, knee)

    # tank: 63% of the 100 mV burst's peak
    index = [level for level, *_ in BURSTS].index(1.0)
    _, start, end, stop = bursts[index]
    tank_tau = first_crossing(centres, peaks, 0.632 * amplitudes[index], start, True) - start - STEP_EDGE / 2
    tank_tau = min(max(tank_tau, 0.2 * TANK_TAU), 5 * TANK_TAU)

    # rise: half of the 100 mV burst's step in hold
    start_hold = float(np.interp(start, time, hold))
    half = start_hold + 0.5 * (levels[index] - start_hold)
    measured = first_crossing(time, hold, half, start, True) - start
    low, high = 1e-9, 5e-6
    for _ in range(40):
        tau_rise = math.sqrt(low * high)
        t, h = simulate_rise(start_hold, levels[index], tau_rise, tank_tau, amplitudes[index], curve, end - start)
        model = first_crossing(t, h, half, 0.0, True) if h[-1] > half else math.inf
        low, high = (tau_rise, high) if model < measured else (low, tau_rise)

    # carrier filter: lag of sig behind hold through half of the 100 mV
    # burst's step, on both edges, with the preamp switching as in the chain
    middle = start_hold + 0.5 * (levels[index] - start_hold)
    lags = [first_crossing(time, sig, middle, start, True) - first_crossing(time, hold, middle, start, True),
            first_crossing(time, sig, middle, end, False) - first_crossing(time, hold, middle, end, False)]
    tau_filter = max(float(np.mean(lags)), 1e-9)

    # fall: -dhold/dt = slope tanh(x / floor_width) + (hold - thr) / tau_string,
    # with x = hold - hold_quiet, least squares over both falls
    rates, above, string = [], [], []
    for k in (index, len(bursts) - 1):
        _, _, off, next_start = bursts[k]
        stop_level = hold_quiet + 0.15 * (levels[k] - hold_quiet)
        falling = first_crossing(time, hold, hold_quiet + 0.9 * (levels[k] - hold_quiet), off, False)
        keep = (time > falling) & (time < next_start) & (hold > stop_level)
        t, h, v = time[keep], hold[keep], thr[keep]
        if t.size < 20:
            raise CharacteriseError(f"too few points on the fall after burst {k}")
        grid = np.linspace(t[0], t[-1], 60)
        h_grid = np.interp(grid, t, h)
        rates.append(-np.gradient(h_grid, grid))
        above.append(h_grid - hold_quiet)
        string.append(h_grid - np.interp(grid, t, v))
    rates, above, string = (np.concatenate(x) for x in (rates, above, string))
    best = None
    for width in np.geomspace(1e-3, 0.3, 120):
        basis = np.column_stack([np.tanh(above / width), string])
        solution, *_ = np.linalg.lstsq(basis, rates, rcond=None)
        solution = np.maximum(solution, [1e3, 1e-3])
        error = float(np.sum((basis @ solution - rates) ** 2))
        if best is None or error < best[0]:
            best = (error, width, solution)
    _, floor_width, (slope, string_rate) = best
    tau_string = 1 / string_rate

    return {
        "hold_quiet": hold_quiet, "gain": gain, "knee": knee, "tau_rise": tau_rise, "tank_tau": tank_tau,
        "slope": float(slope), "floor_width": float(floor_width), "tau_string": float(tau_string),
        "tau_filter": tau_filter,
        "amplitudes": amplitudes, "holds": levels, "rise_half_s": measured,
    }


# PREAMPLIFIER AND SCHMITT

# The receiver's estimated wire loads on the pins that these decks share
# with it. On the bare 50 nA source, nbias stalled the ff sweep and step
# where the Schmitt trigger flips (timestep too small).
def preamp_fixture(site, level, common_mode, out_line):
    return f"""{cell_includes(site)}.param fastlevel={level}
vdd vdd 0 {{vdd}}
vreference reference 0 {{vdd}}
iiref reference nbias dc 50n
cwire_iref nbias 0 10f
vfast fast_drive 0 {{fastlevel*vdd}}
rfast fast_drive fast 10k
cwire_fast fast 0 10f
cwire_out out 0 3f
xbias vdd 0 nbias fast fast_b ncasc pbias pcasc uluwa_bias
xpreamp vdd 0 inp inn out fast fast_b nbias ncasc pbias pcasc uluwa_preamp
{out_line}
vcm cm 0 {common_mode:.9g}
.option itl1=1000 itl2=1000
"""


def preamp_deck(site, level, common_mode):
    """Output current with out held at mid-supply, and the free output with its Schmitt load."""
    held = preamp_fixture(site, level, common_mode, "vout out 0 {vdd/2}")
    return f"""model fit, preamp output current
{held}vdiff vd 0 0
eplus inp cm vd 0 0.5
eminus cm inn vd 0 0.5
.control
set num_threads=1
dc vdiff -0.2 0.2 1m
let current = i(vout)
let last = length(current) - 1
let middle = last / 2
let gm = (current[middle + 1] - current[middle - 1]) / 2m
let source = current[last]
let sink = -current[0]
echo "gm = $&gm"
echo "source = $&source"
echo "sink = $&sink"
dc vdiff -5m 5m 0.05m
let current = i(vout)
let k = 0
while current[k] < 0
  let k = k + 1
end
let offset = v(vd)[k - 1] - current[k - 1] * (v(vd)[k] - v(vd)[k - 1]) / (current[k] - current[k - 1])
echo "offset = $&offset"
.endc
.end
"""


def slicer_deck(site, level, common_mode, rate):
    """Free output into the Schmitt trigger: gain, swing, and ideal steps of fixed overdrive."""
    free = preamp_fixture(site, level, common_mode,
                          "xschmitt vdd 0 out dout fast nbias ncasc uluwa_schmitt\n"
                          "vloadsupply loadsupply 0 {vdd}\nxload load dout loadsupply 0 sg13g2_inv_1\n"
                          "cwire_dout dout 0 10f")
    half = 0.5 / rate
    first, second, stop = half, 3 * half, 5 * half
    step = (f".param overdrive={STEP_OVERDRIVE:g}\n"
            f"vstep vd 0 pwl(0 {{-overdrive}} {first:.9g} {{-overdrive}} {first + STEP_EDGE:.9g} "
            f"{{overdrive}} {second:.9g} {{overdrive}} {second + STEP_EDGE:.9g} {{-overdrive}})")
    runs = []
    for size, overdrive in (("small", STEP_OVERDRIVE), ("large", LARGE_OVERDRIVE)):
        runs.append(f"""alterparam overdrive = {overdrive:g}
reset
tran 2n {stop:.9g} 0 {half / 500:.6g}
let rise = -1
let fall = -1
meas tran rise when v(dout)={site['vdd'] / 2:.6g} rise=1 from={first:.9g} > /dev/null
meas tran fall when v(dout)={site['vdd'] / 2:.6g} fall=1 from={second:.9g} > /dev/null
let delay_rise = rise - {first + STEP_EDGE / 2:.9g}
let delay_fall = fall - {second + STEP_EDGE / 2:.9g}
echo "delay_rise_{size} = $&delay_rise"
echo "delay_fall_{size} = $&delay_fall"
""")
    step_runs = "".join(runs)
    return f"""model fit, slicer
{free}{step}
eplus inp cm vd 0 0.5
eminus cm inn vd 0 0.5
.csparam supply={{vdd}}
.control
set num_threads=1
let half = supply / 2
dc vstep -50m 50m 0.1m
let out_low = v(out)[0]
let last = length(v(out)) - 1
let out_high = v(out)[last]
let slope = deriv(v(out)) / 0.1m
let gain = vecmax(slope)
echo "out_low = $&out_low"
echo "out_high = $&out_high"
echo "gain = $&gain"
{step_runs}.endc
.end
"""


def noise_deck(site, level, common_mode, offset, conductance):
    # A G element holds out near mid-supply, since it adds no noise of its own.
    held = preamp_fixture(site, level, common_mode,
                          f"xschmitt vdd 0 out dout fast nbias ncasc uluwa_schmitt\nvmiddle middle 0 {{vdd/2}}\n"
                          f"ghold out middle out middle {conductance:.6g}")
    return f"""model fit, preamp input noise
{held}vdiff vd 0 dc {-offset:.9g} ac 1
eplus inp cm vd 0 0.5
eminus cm inn vd 0 0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vdiff dec 10 1 1g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def schmitt_deck(site):
    return f"""model fit, schmitt trip points
{cell_includes(site)}vdd vdd 0 {{vdd}}
vin in 0 0
xdut vdd 0 in out 0 vdd vdd uluwa_schmitt
.csparam supply={{vdd}}
.control
set num_threads=1
let half = supply / 2
dc vin 0 {site['vdd']:.6g} 1m
meas dc up when v(out)=half rise=1 > /dev/null
dc vin {site['vdd']:.6g} 0 -1m
meas dc down when v(out)=half fall=1 > /dev/null
let trip_up = dc1.up
let trip_down = dc2.down
echo "trip_up = $&trip_up"
echo "trip_down = $&trip_down"
.endc
.end
"""


def integrated_noise(work, low, high):
    frequency, density = read_columns(work / "noise.txt", 2)
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 3:
        raise CharacteriseError(f"{work}: too few noise points between {low:g} and {high:g} Hz")
    f, d = frequency[keep], density[keep] ** 2
    return math.sqrt(float(np.sum(0.5 * (d[1:] + d[:-1]) * np.diff(f))))
