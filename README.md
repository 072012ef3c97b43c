# ULUWA

ULUWA is a 13.56 MHz wake-up receiver macro on IHP SG13G2 for a body-worn
sensor patch. It holds the patch near 1 uW until a reader sends a 16-bit
Manchester-coded on-off-keyed wake pattern, at 10 kb/s or, with `fast` high,
at 100 kb/s on ten times the bias. A threshold-compensated MOS doubler
rectifies the carrier, an averaging threshold follows its mean, a
constant-gm rail-to-rail preamplifier with three NMOS and three PMOS pairs
compares the two, and a Schmitt trigger drives `dout`. Every block is
hand-written SPICE with sg13_lv devices, rhigh and cap_cmim. The preamp
core is drawn by a klayout.db script, and the whole chain is simulated with
that core extracted.

```
 coil + match (bench, Q = 20)
 rf_in --> detector --hold--+--> carrier filter --> + preamp -- out --> schmitt --> dout
             ^              +--> averager ---thr--> -  (6 pairs, tails,
             | replicas,        (R into C, C x10        folded-cascode summer)
             | bleed             by fast, lift,                ^
             |                   divider)                      |
 iref --> bias (cascoded mirrors, 9-unit sections switched -----+
                in their drain paths by fast)
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_in | in | 13.56 MHz, 0.1 to 0.5 V peak | carrier from the matching network |
| iref | in | 50 nA into the pin | bias reference |
| fast | in | CMOS | 0 selects 10 kb/s, 1 selects 100 kb/s |
| dout | out | CMOS, one kit inverter load | high while the carrier is on, low in quiet |
| vdd, vss | supply | 1.08 to 1.32 V, 0 to 70 C | |

## Results

All figures come from the sign-off run that `.ci/run` made of commit
77a238d on a clean clone (`signoff run` on both configurations, copied
from its `spec/values.csv` and the run logs of its benches). The runs of
f0f3760, 6a3d556, b82bf82 and c683e05 had the same circuit and gave the
same figures. The frame and bit-error records come from `make pattern` and
`make ber`, as the sections below say.
Every bench of `signoff/uluwa.toml` simulates the drawn preamp core
extracted (capacitance only, parallel fingers merged) with the other blocks
as schematics. The sign-off table marks those rows "schematic", because the
other blocks are. The gm rows of `signoff/uluwa_preamp.toml` simulate the
core extracted finger by finger. Offsets are the mean minus and plus three
sigma of 30 fixed-seed mismatch samples at the typical corner. Both
configurations gave SIGNOFF PASS, with every row met. `signoff/pending`
still lists the project's open items that no row of the run judges (a plan
deviation, the crossings and a stretch case) and one tool note.

Locked rows of the specification, whole chain with the core extracted:

| Row | Limit | Unit | tt_27c_1v20 | ss_0c_1v08 | ff_70c_1v32 |
|---|---|---|---|---|---|
| function_typical | ≤ 0 |  | 0 |  |  |
| errors_100mv_10k | ≤ 0 |  | 0 | 0 | 0 |
| errors_100mv_100k | ≤ 0 |  | 0 | 0 | 0 |
| errors_500mv_10k | ≤ 0 |  | 0 | 0 | 0 |
| errors_500mv_100k | ≤ 0 |  | 0 | 0 | 0 |
| amplitude_100mv_10k | ≥ 95, ≤ 100 | mV | 97.8 | 97.9 | 98.1 |
| amplitude_100mv_100k | ≥ 95, ≤ 100 | mV | 97.8 | 97.7 | 98.2 |
| amplitude_500mv_10k | ≥ 500, ≤ 525 | mV | 515 | 513 | 515 |
| amplitude_500mv_100k | ≥ 500, ≤ 525 | mV | 510 | 510 | 507 |
| pwd_100mv_10k | ≤ 10 | % of a half-bit | 0.668 | 0.369 | 1.88 |
| pwd_100mv_100k | ≤ 10 | % of a half-bit | 4.26 | 3.78 | 5.50 |
| pwd_500mv_10k | ≤ 10 | % of a half-bit | 3.17 | 5.29 | 1.61 |
| pwd_500mv_100k | ≤ 10 | % of a half-bit | 4.59 | 4.51 | 4.65 |
| supply_10k | ≤ 0.8 | uA | 0.228 |  |  |
| supply_100k | ≤ 8 | uA | 1.87 |  |  |
| offset_low_10k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -4.59 to 6.41 |  |  |
| offset_mid_10k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -5.09 to 6.49 |  |  |
| offset_high_10k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -4.86 to 6.08 |  |  |
| offset_low_100k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -2.80 to 2.93 |  |  |
| offset_mid_100k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -3.44 to 3.44 |  |  |
| offset_high_100k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -3.35 to 3.69 |  |  |
| gm_flat_10k (chain configuration) | ≤ 15 | % | 7.75 | 8.91 | 11.6 |
| gm_flat_100k (chain configuration) | ≤ 15 | % | 5.97 | 11.0 | 8.54 |
| model_delay (model against transistors) | ≤ 15 | % | 11.3 |  |  |

Locked rows of the drawn core, in its own configuration:

| Row | Limit | Unit | tt_27c_1v20 | ss_0c_1v08 | ff_70c_1v32 |
|---|---|---|---|---|---|
| gm_flat_10k | ≤ 15 | % | 7.82 | 8.78 | 11.7 |
| gm_flat_100k | ≤ 15 | % | 6.04 | 11.1 | 8.62 |

The core passes the kit's DRC with no error and matches its schematic in
LVS. It measures 244.1 um by 275.8 um (67,312 um2, the sign-off
figure), and the project's rule script finds 3.50 um of margin on the LU.b
tie distance and 0.46 um on the wide-metal spacing. The symmetry bench
(`layout/symmetry.py`) sums the Magic capacitors of the same extraction.

| Row | Limit | Unit | Drawn core |
|---|---|---|---|
| layout_top_mismatch (top_left, top_right) | ≤ 5 | % | 0.667 |
| layout_top_sw_mismatch (their 9-unit nodes) | ≤ 5 | % | 0.600 |
| layout_bottom_mismatch (bottom_left, bottom_right) | ≤ 5 | % | 1.54 |
| layout_out_to_inn | ≤ 0.2 | fF | 0.0269 |
| layout_fast_to_inn | ≤ 0.2 | fF | 0.000 |
| layout_fast_b_to_inn | ≤ 0.2 | fF | 0.0013 |

The project's own rows, for the review's findings (see
`doc/design_review.rst`), the decision delay and the model:

| Row | Limit | Unit | tt_27c_1v20 | ss_0c_1v08 | ff_70c_1v32 |
|---|---|---|---|---|---|
| detector_hold_100mv | ≥ 50 | mV | 77.5 | 87.8 | 56.5 |
| detector_hold_525mv | ≥ 600 | mV | 735 | 739 | 700 |
| detector_chold_10k | ≤ 1.5 | pF | 0.994 | 0.998 | 1.01 |
| detector_chold_100k | ≤ 2.0 | pF | 1.89 | 1.92 | 1.97 |
| detector_slope_10k | ≥ 0.1 | V/us | 0.303 | 0.155 | 0.521 |
| detector_slope_100k | ≥ 0.5 | V/us | 0.834 | 0.803 | 1.18 |
| detector_skew_100mv_100k | ≥ -0.4, ≤ 0.4 | us | 0.0902 | 0.0879 | 0.0949 |
| detector_skew_525mv_100k | ≥ -0.4, ≤ 0.4 | us | -0.200 | -0.219 | -0.074 |
| detector_skew_100mv_10k | ≥ -4, ≤ 4 | us | -0.143 | -0.242 | 0.0905 |
| detector_skew_525mv_10k | ≥ -4, ≤ 4 | us | -1.11 | -2.32 | -0.553 |
| detector_steady_margin_10k | ≥ 7 | mV | 13.0 | 15.3 | 7.55 |
| detector_steady_margin_100k | ≥ 7 | mV | 11.3 | 12.9 | 7.31 |
| averager_tau_10k | ≥ 2.4, ≤ 5.8 | bits | 3.97 | 5.77 | 2.43 |
| averager_tau_100k | ≥ 2.4, ≤ 5.8 | bits | 4.20 | 5.65 | 2.75 |
| thr_drift_100mv_10k | ≥ -2, ≤ 2 | mV | -0.0082 | 0.00176 | -0.0234 |
| thr_drift_500mv_10k | ≥ -2, ≤ 2 | mV | -0.273 | -0.250 | -0.268 |
| thr_drift_100mv_100k | ≥ -2, ≤ 2 | mV | 0.223 | 0.218 | 0.190 |
| thr_drift_500mv_100k | ≥ -2, ≤ 2 | mV | -0.702 | -1.81 | -0.0052 |
| quiet_lift_10k | ≥ 7 | mV | 7.85 | 8.36 | 7.50 |
| quiet_lift_100k | ≥ 7 | mV | 8.50 | 8.73 | 8.57 |
| quiet_dout_10k | ≤ 100 | mV | < 0.001 | < 0.001 | 0.00378 |
| quiet_dout_100k | ≤ 100 | mV | < 0.001 | < 0.001 | 0.00378 |
| quiet_dout_toggle_raised | ≤ 100 | mV | 0.00205 | 0.00381 | 0.00437 |
| quiet_dout_toggle_cleared | ≤ 100 | mV | < 0.001 | < 0.001 | 0.00491 |
| power_up_dout_10k | ≤ 100 | mV | < 0.001 | < 0.001 | 0.00441 |
| power_up_dout_100k | ≤ 100 | mV | < 0.001 | < 0.001 | 0.00441 |
| quiet_dout_mismatch_10k | ≤ 100, every one of 30 samples | mV | < 0.001 |  |  |
| quiet_dout_mismatch_100k | ≤ 100, every one of 30 samples | mV | < 0.001 |  |  |
| offset_quiet_10k | ≥ -7, ≤ 7, mean ± 3σ, 30 samples | mV | -4.66 to 6.68 |  |  |
| offset_quiet_100k | ≥ -7, ≤ 7, mean ± 3σ, 30 samples | mV | -2.85 to 2.99 |  |  |
| range_quiet_start_errors | ≤ 0 |  | 0 | 0 | 0 |
| range_quiet_start_pwd | ≤ 10 | % of a half-bit | 6.12 | 6.65 | 5.19 |
| range_return_errors | ≤ 0 |  | 0 | 0 | 0 |
| glitches on the eight chain benches (glitches_*, range_quiet_start_glitches, range_return_glitches) | ≤ 0 |  | 0 | 0 | 0 |
| schmitt_hysteresis (1.08 V, 1.32 V) | ≥ 100, ≤ 200 | mV | 151, 164 | 185, 194 | 116, 131 |
| delay_spread_10k | ≤ 1 | us | 0.454 | 0.536 | 0.632 |
| delay_spread_100k | ≤ 0.1 | us | 0.0738 | 0.0928 | 0.0789 |
| model_hold_100mv_10k (model) | ≥ 50 | mV | 81.8 | 88.0 | 71.7 |
| model_hold_100mv_100k (model) | ≥ 50 | mV | 74.0 | 75.7 | 67.8 |
| layout_tie_margin (core) | ≥ 0 | um | 3.50 |  |  |
| layout_wide_space_margin (core) | ≥ 0 | um | 0.460 |  |  |

Stretch rows, printed and gating nothing: pulse-width distortion within 8%
holds everywhere. gm within 8% is missed at ff_70c_1v32 (10 kb/s, 11.6%)
and ss_0c_1v08 (100 kb/s, 11.0%). At 50 mV peak the 100 kb/s run at
ff_70c_1v32 loses one half-bit, and every other 50 mV run loses none.

## Reader frame

From quiet, the reader sends a preamble of 26 Manchester zeros and then the
wake pattern 0xC5A9, in either range. `make pattern` runs that whole frame
on transistors from a quiet start, at 100 mV and 0.5 V peak, in both ranges
at the three corners, with the core extracted, and writes
`doc/pattern_record.rst`. Every one of the twelve runs recovered all 42
bits with no glitch. The wake pattern alone reads 0.7%, 0.4% and 2.8%
pulse-width distortion at 10 kb/s and 100 mV, 3.2%, 5.4% and 1.6% at
10 kb/s and 0.5 V, 6.0%, 5.1% and 8.1% at 100 kb/s and 100 mV, and 6.5%,
8.3% and 5.4% at 100 kb/s and 0.5 V (tt, ss, ff). All are within the 10%
limit, and two miss our 8% aim. The first preamble
pulses come out long while the averager settles, up to 36% at 100 kb/s,
and carry no data. The runs of the 100 kb/s frames, of the 10 kb/s 0.5 V
frame at tt and ff and of the 10 kb/s 100 mV frame at tt and ss were made
on the circuit of commit e419e4a, before the start-up kick and power-up
timer. The 10 kb/s 100 mV frame at ff and the 0.5 V frame at ss ran again
on the circuit of f0f3760, after out-of-memory stops (design notes). The
start-up circuit is off once the bias is up, and rx100k_100mv at tt moved
from 4.28% to 4.27% with it.

## Envelope model

`model/uluwa.va` (compiled with OpenVAF by `make model`) holds the detector,
averager, preamp and Schmitt trigger at envelope level, one module a block,
with the coil's envelope response at its input. The model bench
(`model/bench.py`, bench `model` of `signoff/uluwa.toml`) refits it at each
corner from block runs of the same netlists, core extracted: detector
bursts for hold against amplitude, rise and fall, AC for the averager,
DC sweeps and two step sizes for the preamp's gm, limits, swing and lag,
and `.noise` for its input noise. It then runs the model on the chain's
pattern in both ranges, and at the typical process the two 100 mV chain
benches on transistors, and prints delay_error_pct for model_delay. Bench
`model_fit` runs the same fit alone (`model/bench.py --fit`) for the fitted
rows at the three corners, so the model bench, whose transistor runs take
most of its eleven minutes, runs at the typical corner only.
`make ber` runs the model over 2000 random bits a range with its noise
(an estimate from `.noise`) and fixed seeds, from 20 mV to 500 mV peak, and
writes `doc/ber_record.rst` and `doc/ber_vs_amplitude.png`.

The datasheet is `doc/datasheet.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this
machine (`signoff help`). CI runs `signoff run` on each configuration in
`signoff/`, side by side:

| Configuration | Kind | Judges |
|---|---|---|
| `signoff/uluwa.toml` | models | the locked rows in `signoff/uluwa.limits.toml` and the project's rows for the detector, the averager, the quiet threshold and offset, range changes, power-up, the Schmitt trigger, the decision delay's spread, glitches on every chain bench and the model's fitted hold, with the preamp core extracted, and the stealing-pair and detector faults |
| `signoff/uluwa_preamp.toml` | analog | DRC, LVS and extraction of the drawn core, the locked gm rows in `signoff/uluwa_preamp.limits.toml` on the extracted core, the rule margins, the wiring symmetry and the layout fault |

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands on the open list in `signoff/pending`, which CI
prints. `signoff/crossings/uluwa_crossings.toml` adds the crossings of the
specified ranges as extra corners. It is run bench by bench with
`signoff sim`, outside CI, and its figures are in `doc/design_notes.rst`.
`signoff/records/uluwa_records.toml` holds the long records (the whole
frame and the bit-error runs), which `make pattern` and `make ber` run
outside CI.

## Set-up and use

```
make
make test
```

`make` creates a virtual environment in `build/venv` with `python3 -m
venv` and installs the `uluwa` package into it (Manchester envelopes, the
dout measurement and the bit-error count). Every target runs its Python
from there, the benches' scripts included, because a Debian python3
refuses a pip install outside a virtual environment. On Debian the
`python3-venv` package provides the module. `make` then draws and extracts the preamp core,
compiles the envelope model, and runs the whole chain
at the typical corner on the pattern segment (rx10k_100mv), printing its
half-bit errors and pulse-width distortion. `make test` runs what CI runs:
it installs the Python packages, then runs pytest, `signoff run` on each
configuration and prints the open list. `.ci/run` installs the system
packages first (`python3-venv` among them) and then calls `make test`. It
passes with an empty HOME.

| Target | Runs | Time |
|---|---|---|
| `make pattern` | the whole frame on transistors, both ranges, 100 mV and 0.5 V, three corners | about 42 CPU minutes a 10 kb/s run, 7 a 100 kb/s run, two jobs at a time |
| `make ber` | the model's bit errors, both ranges, three corners | see `doc/ber_record.rst` |
| `make plots` | gm and delay against common mode, and the detector hold against amplitude, for the datasheet | about 8 CPU minutes, by the times of its three benches in the CI run of 77a238d |
| `make picture` | the layout picture | seconds |

## Run time

The clean-clone `.ci/run` of commit 77a238d (8 cores, an empty HOME,
nothing else running), whose figures the README gives, took 28.3 minutes
of wall time and 190 CPU minutes (11,294 s user and 108 s system), within
the aims of 30 minutes and about 200 CPU minutes. By its CPU time, a
2-core machine would need about 95 minutes against the 120-minute limit.
Every ngspice run has one thread. In `signoff run signoff/uluwa.toml` the
rows took 1448 s, with all eight cores busy until the last 70 s, and the
three faults 219 s. The last run, of 64e386b, which changes only the
documents, took 25.9 minutes and 176 CPU minutes with the same figures.

The run of c683e05, with the same benches in another order, took 27.2
minutes and 183 CPU minutes. The same circuit took 37.9 minutes
and 214 CPU minutes at 6a3d556, and 32.9 minutes and 185 CPU minutes at
b82bf82, so the CPU time of one tree moves by up to 20% between runs.
Most of the wall time that c683e05 saved came from the detector fault,
which used to rerun the model bench and its transistor runs at the typical
corner (600 s) and now reruns the fit alone (design notes). The longest
single runs are the model bench at the typical corner (11.5 minutes, most
of it the two 100 mV chain runs of the comparison), the 10 kb/s chain runs
(6.5 to 8.3 minutes each, a shooting run included), range_quiet_start
(6 minutes a corner) and the 10 kb/s detector bench (5 minutes a corner),
each read from its folder's file times with eight runs side by side.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a block, and the top `uluwa` that wires them |
| `model/` | the Verilog-A envelope model, its characterisation and fit, the model bench and the bit-error runs |
| `benches/` | ngspice decks, one a bench, and shared fixtures (coil model, generated envelopes) |
| `uluwa/` | Python package: envelope PWL, dout measurement, bit-error count and the frame record |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | klayout.db script of the preamp core, its picture, finger merging for the chain, the rule-margin script and the wiring-symmetry script |
| `signoff/` | sign-off configurations, the copied locks, the crossings configuration and the open list |
| `doc/` | datasheet, design review table, design notes, the frame and bit-error records, the datasheet's plots and their scripts (`doc/plots/`) |
