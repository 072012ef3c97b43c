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

All figures come from the sign-off runs that `.ci/run` made of commits
03c432a, 5dc07e9 and f6555d1 on clean clones, which gave the same figures
(`signoff run` on both configurations, copied from their `spec/values.csv`
and the run logs of their benches). The frame and bit-error records come
from `make pattern` and `make ber`, as the sections below say.
Every bench of `signoff/uluwa.toml` simulates the drawn preamp core
extracted (capacitance only, parallel fingers merged) with the other blocks
as schematics. The sign-off table marks those rows "schematic", because the
other blocks are. The gm rows of `signoff/uluwa_preamp.toml` simulate the
core extracted finger by finger. Offsets are the mean minus and plus three
sigma of 30 fixed-seed mismatch samples at the typical corner. The verdict
of the uluwa run is SIGNOFF OPEN, and every row that it misses stands in
`signoff/pending` with its figure.

Locked rows of the specification, whole chain with the core extracted:

| Row | Limit | Unit | tt_27c_1v20 | ss_0c_1v08 | ff_70c_1v32 |
|---|---|---|---|---|---|
| function_typical | ≤ 0 |  | 0 |  |  |
| errors_100mv_10k | ≤ 0 |  | 0 | 0 | 0 |
| errors_100mv_100k | ≤ 0 |  | 0 | 0 | 0 |
| errors_500mv_10k | ≤ 0 |  | 0 | 0 | 0 |
| errors_500mv_100k | ≤ 0 |  | 0 | 0 | 0 |
| amplitude_100mv_10k | ≥ 95, ≤ 100 | mV | 97.9 | 97.9 | 98.1 |
| amplitude_100mv_100k | ≥ 95, ≤ 100 | mV | 98.0 | 97.9 | 98.5 |
| amplitude_500mv_10k | ≥ 500, ≤ 525 | mV | 514 | 513 | 513 |
| amplitude_500mv_100k | ≥ 500, ≤ 525 | mV | 509 | 509 | 505 |
| pwd_100mv_10k | ≤ 10 | % of a half-bit | 1.35 | 1.25 | 2.77 |
| pwd_100mv_100k | ≤ 10 | % of a half-bit | 2.46 | 1.54 | 7.38 |
| pwd_500mv_10k | ≤ 10 | % of a half-bit | 4.52 | 8.43 | 1.74 |
| pwd_500mv_100k | ≤ 10 | % of a half-bit | 6.05 | 7.25 | 5.44 |
| supply_10k | ≤ 0.8 | uA | 0.223 |  |  |
| supply_100k | ≤ 8 | uA | 1.82 |  |  |
| offset_low_10k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -5.40 to 6.51 |  |  |
| offset_mid_10k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -5.36 to 6.80 |  |  |
| offset_high_10k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -5.84 to 7.43 |  |  |
| offset_low_100k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -3.81 to 3.41 |  |  |
| offset_mid_100k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -4.02 to 4.33 |  |  |
| offset_high_100k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -3.73 to 4.56 |  |  |
| gm_flat_10k (chain configuration) | ≤ 15 | % | 7.76 | 8.91 | 11.7 |
| gm_flat_100k (chain configuration) | ≤ 15 | % | 5.99 | 11.0 | 8.51 |
| model_delay (model against transistors) | ≤ 15 | % | 6.88 |  |  |

Locked rows of the drawn core, in its own configuration:

| Row | Limit | Unit | tt_27c_1v20 | ss_0c_1v08 | ff_70c_1v32 |
|---|---|---|---|---|---|
| gm_flat_10k | ≤ 15 | % | 7.82 | 8.77 | 11.8 |
| gm_flat_100k | ≤ 15 | % | 6.05 | 11.1 | 8.59 |

The core passes the kit's DRC with no error and matches its schematic in
LVS. It measures 220.0 um by 252.3 um (55,510 um2), and the project's rule
script finds 3.66 um of margin on the LU.b tie distance and 0.86 um on the
wide-metal spacing.

The project's own rows, for the review's findings (see
`doc/design_review.rst`), the decision delay and the model:

| Row | Limit | Unit | tt_27c_1v20 | ss_0c_1v08 | ff_70c_1v32 |
|---|---|---|---|---|---|
| detector_hold_100mv | ≥ 50 | mV | 78.7 | 89.1 | 57.8 |
| detector_hold_525mv | ≥ 600 | mV | 748 | 747 | 717 |
| detector_chold_10k | ≤ 1.5 | pF | **1.57** | **1.63** | **1.53** |
| detector_chold_100k | ≤ 2.0 | pF | **2.46** | **2.55** | **2.48** |
| detector_slope_10k | ≥ 0.1 | V/us | 0.192 | **0.0987** | 0.362 |
| detector_slope_100k | ≥ 0.5 | V/us | 0.926 | 0.632 | 0.898 |
| detector_skew_100mv_100k | ≥ -0.4, ≤ 0.4 | us | 0.0889 | 0.0716 | 0.165 |
| detector_skew_525mv_100k | ≥ -0.4, ≤ 0.4 | us | -0.204 | -0.383 | -0.143 |
| detector_skew_100mv_10k | ≥ -4, ≤ 4 | us | -0.362 | -0.556 | 0.124 |
| detector_skew_525mv_10k | ≥ -4, ≤ 4 | us | -1.81 | -3.86 | -0.753 |
| detector_steady_margin_10k | ≥ 7 | mV | 13.7 | 17.0 | **5.53** |
| detector_steady_margin_100k | ≥ 7 | mV | 13.0 | 15.8 | **5.82** |
| averager_tau_10k | ≥ 2.4, ≤ 5.8 | bits | 4.01 | **5.85** | 2.44 |
| averager_tau_100k | ≥ 2.4, ≤ 5.8 | bits | 4.20 | 5.66 | 2.74 |
| thr_drift_100mv_10k | ≥ -2, ≤ 2 | mV | 0.337 | 0.201 | 0.475 |
| thr_drift_500mv_10k | ≥ -2, ≤ 2 | mV | **2.42** | 0.889 | **4.50** |
| thr_drift_100mv_100k | ≥ -2, ≤ 2 | mV | 0.255 | 0.240 | 0.222 |
| thr_drift_500mv_100k | ≥ -2, ≤ 2 | mV | -0.724 | -1.54 | 0.0920 |
| quiet_lift_10k | ≥ 7 | mV | 7.69 | 7.05 | 10.3 |
| quiet_lift_100k | ≥ 7 | mV | 8.30 | 7.41 | 11.5 |
| quiet_dout_10k | ≤ 100 | mV | < 0.001 | < 0.001 | 0.0038 |
| quiet_dout_100k | ≤ 100 | mV | < 0.001 | < 0.001 | 0.0038 |
| quiet_dout_toggle_raised | ≤ 100 | mV | **1200** | **1080** | **1320** |
| quiet_dout_toggle_cleared | ≤ 100 | mV | < 0.001 | < 0.001 | 0.0041 |
| power_up_dout_10k | ≤ 100 | mV | **1200** | **1080** | **1320** |
| power_up_dout_100k | ≤ 100 | mV | **1200** | **1080** | 0.0044 |
| quiet_dout_mismatch_10k | ≤ 100, every one of 30 samples | mV | < 0.001 |  |  |
| quiet_dout_mismatch_100k | ≤ 100, every one of 30 samples | mV | < 0.001 |  |  |
| offset_quiet_10k | ≥ -7, ≤ 7, mean ± 3σ, 30 samples | mV | -5.75 to 6.80 |  |  |
| offset_quiet_100k | ≥ -7, ≤ 7, mean ± 3σ, 30 samples | mV | -3.93 to 3.48 |  |  |
| range_quiet_start_errors | ≤ 0 |  | 0 | 0 | 0 |
| range_quiet_start_pwd | ≤ 10 | % of a half-bit | 8.42 | **11.8** | 6.24 |
| range_return_errors | ≤ 0 |  | 0 | 0 | 0 |
| schmitt_hysteresis (1.08 V, 1.32 V) | ≥ 100, ≤ 200 | mV | 149, 162 | 184, 192 | 114, 129 |
| delay_spread_10k | ≤ 1 | us | 0.521 | 0.676 | 0.798 |
| delay_spread_100k | ≤ 0.1 | us | 0.0920 | **0.1007** | 0.0821 |
| model_hold_100mv_10k (model) | ≥ 50 | mV | 83.2 | 88.3 | 72.7 |
| model_hold_100mv_100k (model) | ≥ 50 | mV | 81.4 | 87.1 | 73.3 |
| layout_tie_margin (core) | ≥ 0 | um | 3.66 |  |  |
| layout_wide_space_margin (core) | ≥ 0 | um | 0.86 |  |  |

Figures in bold miss their row and stand in `signoff/pending`.

Stretch rows, printed and gating nothing: pulse-width distortion within 8%
holds everywhere but pwd_500mv_10k at ss_0c_1v08 (8.43%). gm within 8% is
missed at ff_70c_1v32 (10 kb/s, 11.8%) and ss_0c_1v08 (100 kb/s, 11.1%).
At 50 mV peak the ff_70c_1v32 runs lose half-bits (three at 10 kb/s and
four at 100 kb/s).

## Reader frame

From quiet, the reader sends a preamble of 26 Manchester zeros and then the
wake pattern 0xC5A9, in either range. `make pattern` runs that whole frame
on transistors at 100 mV peak, from a quiet start, in both ranges at the
three corners, with the core extracted, and writes `doc/pattern_record.rst`.
Every run recovered all 42 bits. The wake pattern alone reads 1.3% to 4.0%
pulse-width distortion at 10 kb/s and 4.5%, 2.9% and 10.4% at 100 kb/s
(tt, ss, ff). The ff figure misses the 10% limit, which the four-bit
segment at that corner (7.4%) does not show, and it stands open as
frame_pwd. The first preamble pulses come out long while the averager
settles, up to 31% at 100 kb/s, and carry no data.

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
benches on transistors, and prints delay_error_pct for model_delay.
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
| `signoff/uluwa.toml` | models | the locked rows in `signoff/uluwa.limits.toml` and the project's rows for the detector, the averager, the quiet threshold and offset, range changes, power-up, the Schmitt trigger, the decision delay's spread and the model's fitted hold, with the preamp core extracted, and the stealing-pair and detector faults |
| `signoff/uluwa_preamp.toml` | analog | DRC, LVS and extraction of the drawn core, the locked gm rows in `signoff/uluwa_preamp.limits.toml` on the extracted core, the rule margins and the layout fault |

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

`make` installs the `uluwa` package (Manchester envelopes, the dout
measurement and the bit-error count), draws and extracts the preamp core,
compiles the envelope model, and runs the whole chain
at the typical corner on the pattern segment (rx10k_100mv), printing its
half-bit errors and pulse-width distortion. `make test` runs what CI runs:
it installs the Python packages, then runs pytest, `signoff run` on each
configuration and prints the open list. `.ci/run` installs the system
packages first and then calls `make test`.

| Target | Runs | Time |
|---|---|---|
| `make pattern` | the whole frame on transistors, both ranges, three corners | about 37 CPU minutes a 10 kb/s run, 7 a 100 kb/s run |
| `make ber` | the model's bit errors, both ranges, three corners | see `doc/ber_record.rst` |
| `make plots` | gm and delay against common mode for the datasheet | about 3 CPU minutes |
| `make picture` | the layout picture | seconds |

## Run time

The last `.ci/run` on a clean clone (commit f6555d1, 8 cores, an empty
HOME) took 28.1 minutes of wall time and 155 CPU minutes (9,203 s user and
86 s system), within the aims of 30 minutes and about 200 CPU minutes. By
its CPU time, a 2-core machine would need about 80 minutes. The runs of
03c432a and 5dc07e9 before it took 27.3 and 25.2 minutes (153 and 141 CPU
minutes), and all three gave the same `values.csv` in both configurations. Every ngspice
run has one thread. The longest single runs are the model bench at the
typical corner (about 8.5 minutes, most of it the two 100 mV chain runs of
the comparison), the 10 kb/s chain runs (6 to 7 minutes each),
range_quiet_start (6.5 minutes a corner) and the 10 kb/s detector bench
(5.5 minutes a corner). The detector fault reruns the model bench at the
three corners.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a block, and the top `uluwa` that wires them |
| `model/` | the Verilog-A envelope model, its characterisation and fit, the model bench and the bit-error runs |
| `benches/` | ngspice decks, one a bench, and shared fixtures (coil model, generated envelopes) |
| `uluwa/` | Python package: envelope PWL, dout measurement, bit-error count and the frame record |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | klayout.db script of the preamp core, its picture, finger merging for the chain and the rule-margin script |
| `signoff/` | sign-off configurations, the copied locks, the crossings configuration and the open list |
| `doc/` | datasheet, design review table, design notes, the frame and bit-error records, the datasheet's plots and their scripts (`doc/plots/`) |
