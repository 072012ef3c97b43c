# ULUWA

ULUWA is a 13.56 MHz wake-up receiver macro on IHP SG13G2 for a body-worn
sensor patch. It holds the patch near 1 uW until a reader sends a 16-bit
Manchester-coded on-off-keyed wake pattern, at 10 kb/s or, with `fast` high,
at 100 kb/s on ten times the bias. A threshold-compensated MOS doubler
rectifies the carrier, an averaging threshold follows its mean, a
constant-gm rail-to-rail preamplifier with three NMOS and three PMOS pairs
compares the two, and a Schmitt trigger drives `dout`. Every block is
hand-written SPICE with sg13_lv devices, rhigh and cap_cmim. The preamp
core, the detector, the bias block and the Schmitt trigger are drawn by
klayout.db scripts, and the whole chain is simulated with those four leaves
extracted. The averager is still a schematic.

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
| vdd, vss | supply | 1.08 to 1.32 V, moving no faster than 0.24 V a millisecond, 0 to 70 C | |

## Results

All figures come from the sign-off run that `.ci/run` made of commit
c4b033a on a clean clone (`signoff run` on every configuration, copied from
its `spec/values.csv` and the run logs of its benches). The frame and
bit-error records come from `make pattern` and `make ber`, as the sections
below say.
Every bench of `signoff/uluwa.toml` simulates the drawn preamp core,
detector, bias block and Schmitt trigger extracted (capacitance only,
parallel fingers merged), the averager as a schematic and the wiring
between the blocks as the estimated loads of `ip/uluwa.sp`. The sign-off
table marks those rows "schematic", because the averager is one. The leaf
configurations simulate their leaf extracted finger by finger. Offsets are
the mean minus and plus three sigma of 30 fixed-seed mismatch samples at
the typical corner. Every configuration gave SIGNOFF PASS, with every row
met. `signoff/pending` still lists the project's open items that no row of
the run judges (a plan deviation, the crossings, a stretch case and the run
time) and one tool note.

Locked rows of the specification, whole chain with the drawn leaves extracted:

| Row | Limit | Unit | tt_27c_1v20 | ss_0c_1v08 | ff_70c_1v32 |
|---|---|---|---|---|---|
| function_typical | ≤ 0 |  | 0 |  |  |
| errors_100mv_10k | ≤ 0 |  | 0 | 0 | 0 |
| errors_100mv_100k | ≤ 0 |  | 0 | 0 | 0 |
| errors_500mv_10k | ≤ 0 |  | 0 | 0 | 0 |
| errors_500mv_100k | ≤ 0 |  | 0 | 0 | 0 |
| amplitude_100mv_10k | ≥ 95, ≤ 100 | mV | 97.9 | 97.8 | 98.1 |
| amplitude_100mv_100k | ≥ 95, ≤ 100 | mV | 97.8 | 97.7 | 98.2 |
| amplitude_500mv_10k | ≥ 500, ≤ 525 | mV | 515 | 515 | 513 |
| amplitude_500mv_100k | ≥ 500, ≤ 525 | mV | 511 | 510 | 508 |
| pwd_100mv_10k | ≤ 10 | % of a half-bit | 0.660 | 0.280 | 2.02 |
| pwd_100mv_100k | ≤ 10 | % of a half-bit | 4.28 | 4.08 | 5.38 |
| pwd_500mv_10k | ≤ 10 | % of a half-bit | 3.25 | 5.47 | 1.66 |
| pwd_500mv_100k | ≤ 10 | % of a half-bit | 4.64 | 4.92 | 4.75 |
| supply_10k | ≤ 0.8 | uA | 0.228 |  |  |
| supply_100k | ≤ 8 | uA | 1.87 |  |  |
| offset_low_10k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -4.61 to 6.43 |  |  |
| offset_mid_10k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -5.04 to 6.42 |  |  |
| offset_high_10k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -4.74 to 5.91 |  |  |
| offset_low_100k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -2.81 to 2.95 |  |  |
| offset_mid_100k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -3.45 to 3.45 |  |  |
| offset_high_100k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -3.35 to 3.67 |  |  |
| gm_flat_10k (chain configuration) | ≤ 15 | % | 7.75 | 8.91 | 11.6 |
| gm_flat_100k (chain configuration) | ≤ 15 | % | 5.97 | 11.1 | 8.53 |
| model_delay (model against transistors) | ≤ 15 | % | 9.62 |  |  |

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

The detector, the bias block and the Schmitt trigger are drawn by
`layout/detector.py`, `layout/bias.py` and `layout/schmitt.py` over the
shared `layout/leaf.py`. Each passes the kit's DRC and LVS in its own
configuration, which holds one row on the leaf alone and the kick rows
(`layout/kick.py`, the step that a full edge of a range line puts on a
sensitive net through the extracted wiring, at 1.32 V, with gate
capacitance left out of the node).

| Leaf | Size | Area |
|---|---|---|
| uluwa_detector | 157.4 um by 104.8 um | 16,483 um2 |
| uluwa_bias | 103.4 um by 57.6 um | 5,957 um2 |
| uluwa_schmitt | 87.9 um by 31.9 um | 2,809 um2 |

| Row | Limit | Unit | tt_27c_1v20 | ss_0c_1v08 | ff_70c_1v32 |
|---|---|---|---|---|---|
| detector_leaf_hold_100mv (bias as a schematic) | ≥ 50 | mV | 84.0 | 89.2 | 77.7 |
| bias_leaf_unit_current_n_10k, _n_100k | ≥ 4, ≤ 6 | nA | 4.98 | 4.99 | 4.97 |
| bias_leaf_unit_current_p_10k, _p_100k | ≥ 4, ≤ 6 | nA | 5.15 | 5.10 | 5.22 |
| schmitt_leaf_hysteresis (1.08 V, 1.32 V) | ≥ 100, ≤ 200 | mV | 151, 164 | 185, 194 | 116, 131 |
| detector_leaf_kick_x, _hold, _clampgate, _seriesgate | ≤ 0.24 | mV | 0, 0.142, 0.0523, 0.0136 |  |  |
| bias_leaf_kick_nbias, _ncasc, _pbias, _pcasc | ≤ 0.24 | mV | 0, 0.138, 0, 0 |  |  |
| schmitt_leaf_kick_in, _mid | ≤ 0.24 | mV | 0, 0 |  |  |

The project's own rows, for the review's findings (see
`doc/design_review.rst`), the decision delay and the model:

| Row | Limit | Unit | tt_27c_1v20 | ss_0c_1v08 | ff_70c_1v32 |
|---|---|---|---|---|---|
| detector_hold_100mv | ≥ 50 | mV | 75.1 | 85.4 | 54.6 |
| detector_hold_525mv | ≥ 600 | mV | 721 | 732 | 688 |
| detector_chold_10k | ≤ 1.5 | pF | 1.01 | 1.02 | 1.03 |
| detector_chold_100k | ≤ 2.0 | pF | 1.92 | 1.94 | 1.995 |
| detector_slope_10k | ≥ 0.1 | V/us | 0.293 | 0.150 | 0.484 |
| detector_slope_100k | ≥ 0.5 | V/us | 0.820 | 0.879 | 1.16 |
| detector_skew_100mv_100k | ≥ -0.4, ≤ 0.4 | us | 0.0913 | 0.146 | 0.0955 |
| detector_skew_525mv_100k | ≥ -0.4, ≤ 0.4 | us | -0.201 | -0.255 | -0.0764 |
| detector_skew_100mv_10k | ≥ -4, ≤ 4 | us | -0.145 | -0.245 | 0.0902 |
| detector_skew_525mv_10k | ≥ -4, ≤ 4 | us | -1.11 | -2.38 | -0.557 |
| detector_steady_margin_10k | ≥ 7 | mV | 12.3 | 14.6 | 7.03 |
| detector_steady_margin_100k | ≥ 7 | mV | 11.0 | 12.6 | 7.06 |
| averager_tau_10k | ≥ 2.4, ≤ 5.8 | bits | 3.97 | 5.77 | 2.43 |
| averager_tau_100k | ≥ 2.4, ≤ 5.8 | bits | 4.20 | 5.65 | 2.75 |
| thr_drift_100mv_10k | ≥ -2, ≤ 2 | mV | -0.0029 | -0.0014 | -0.0199 |
| thr_drift_500mv_10k | ≥ -2, ≤ 2 | mV | -0.323 | -0.290 | -0.490 |
| thr_drift_100mv_100k | ≥ -2, ≤ 2 | mV | 0.221 | 0.215 | 0.190 |
| thr_drift_500mv_100k | ≥ -2, ≤ 2 | mV | -0.638 | -1.67 | 0.0436 |
| quiet_lift_10k | ≥ 7 | mV | 7.85 | 8.36 | 7.50 |
| quiet_lift_100k | ≥ 7 | mV | 8.50 | 8.73 | 8.57 |
| quiet_dout_10k | ≤ 100 | mV | < 0.001 | < 0.001 | 0.00377 |
| quiet_dout_100k | ≤ 100 | mV | < 0.001 | < 0.001 | 0.00377 |
| quiet_dout_toggle_raised | ≤ 100 | mV | 0.00377 | 0.0102 | 0.00589 |
| quiet_dout_toggle_cleared | ≤ 100 | mV | 0.00265 | 0.00132 | 0.00796 |
| power_up_dout_10k | ≤ 100 | mV | 0.00111 | 0.00130 | 0.00580 |
| power_up_dout_100k | ≤ 100 | mV | 0.0102 | 0.0255 | 0.00496 |
| quiet_dout_mismatch_10k | ≤ 100, every one of 30 samples | mV | < 0.001 |  |  |
| quiet_dout_mismatch_100k | ≤ 100, every one of 30 samples | mV | < 0.001 |  |  |
| offset_quiet_10k | ≥ -7, ≤ 7, mean ± 3σ, 30 samples | mV | -4.67 to 6.69 |  |  |
| offset_quiet_100k | ≥ -7, ≤ 7, mean ± 3σ, 30 samples | mV | -2.86 to 3.01 |  |  |
| range_quiet_start_errors | ≤ 0 |  | 0 | 0 | 0 |
| range_quiet_start_pwd | ≤ 10 | % of a half-bit | 6.22 | 6.99 | 5.29 |
| range_return_errors | ≤ 0 |  | 0 | 0 | 0 |
| glitches on the eight chain benches (glitches_*, range_quiet_start_glitches, range_return_glitches) | ≤ 0 |  | 0 | 0 | 0 |
| schmitt_hysteresis (1.08 V, 1.32 V) | ≥ 100, ≤ 200 | mV | 151, 164 | 185, 194 | 116, 131 |
| delay_spread_10k | ≤ 1 | us | 0.478 | 0.571 | 0.682 |
| delay_spread_100k | ≤ 0.1 | us | 0.0789 | 0.0948 | 0.0785 |
| model_hold_100mv_10k (model; tt from the model bench's fit) | ≥ 50 | mV | 79.8 | 85.6 | 69.8 |
| model_hold_100mv_100k (model; tt from the model bench's fit) | ≥ 50 | mV | 73.5 | 76.7 | 67.6 |
| layout_tie_margin (core) | ≥ 0 | um | 3.50 |  |  |
| layout_wide_space_margin (core) | ≥ 0 | um | 0.460 |  |  |

Stretch rows, printed and gating nothing: pulse-width distortion within 8%
holds everywhere. gm within 8% is missed at ff_70c_1v32 (10 kb/s, 11.6%)
and ss_0c_1v08 (100 kb/s, 11.1%). At 50 mV peak the 100 kb/s run at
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
from 4.28% to 4.27% with it. With the drawn leaves extracted and the larger series gate coupler,
the 100 kb/s frames ran again on the tree of 1db8128 and recovered every bit
with no glitch. The wake pattern then read 6.2%, 5.3% and 8.0% at 100 mV
and 6.7%, 9.1% and 5.5% at 0.5 V (design notes). The 10 kb/s frames were
not run again.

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
rows at ss_0c_1v08 and ff_70c_1v32, so the model bench, whose transistor
runs take most of its eleven minutes, runs at the typical corner only. The
fitted rows of the typical corner read the model bench's own fit.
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
| `signoff/uluwa.toml` | models | the locked rows in `signoff/uluwa.limits.toml` and the project's rows for the detector, the averager, the quiet threshold and offset, range changes, power-up, the Schmitt trigger, the decision delay's spread, glitches on every chain bench and the model's fitted hold, with the drawn leaves extracted, and the stealing-pair and detector faults |
| `signoff/uluwa_preamp.toml` | analog | DRC, LVS and extraction of the drawn core, the locked gm rows in `signoff/uluwa_preamp.limits.toml` on the extracted core, the rule margins, the wiring symmetry and the layout fault |
| `signoff/uluwa_detector.toml` | analog | DRC, LVS and extraction of the drawn detector, its hold at 100 mV with the bias as a schematic, and its kick rows |
| `signoff/uluwa_bias.toml` | analog | DRC, LVS and extraction of the drawn bias block, the current of one NMOS and one PMOS unit copy in both ranges, and its kick rows |
| `signoff/uluwa_schmitt.toml` | analog | DRC, LVS and extraction of the drawn Schmitt trigger, its hysteresis, and its kick rows |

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
`python3-venv` package provides the module. `make` then draws and extracts the drawn leaves,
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
| `make picture` | a picture of each drawn leaf in `doc/` | seconds |

## Run time

The clean-clone `.ci/run` of commit c4b033a (8 cores, an empty HOME, nothing
else running), whose figures the README gives, took 31.6 minutes of wall
time and 220 CPU minutes (13,097 s user and 111 s system), over the
aims of 30 minutes and about 200 CPU minutes, and the run time stands on
the open list. By its CPU time, a 2-core machine would need about 110
minutes against the 120-minute limit. Every ngspice run has one thread.
The clean-clone run of 97fc3b7, which changes a netlist comment, the fault
patch's context and the detector script's port reading (the same GDS),
gave the same figures in 30.5 minutes and 214 CPU minutes (12,751 s user
and 111 s system).

The CPU ledger of the design notes gives each bench's time at each
corner in the run of e55fe84 (31.4 minutes, 219 CPU minutes). The rows of
`signoff/uluwa.toml` take 210 of those minutes. The 10 kb/s chain runs take
7.8 to 9.6 minutes each, the model bench at the typical corner 13.8
minutes (most of it the two 100 mV chain runs of its comparison) and
range_quiet_start 7.1 to 7.5 minutes a corner. Drawing the detector, bias
block and Schmitt trigger added no measurable time to a chain run. The same
benches with only the preamp core drawn took 220 CPU minutes on this
machine, against 190 CPU minutes on the machine of the 77a238d run, so
the CPU time of one tree moves by about 15% between machines.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a block, and the top `uluwa` that wires them |
| `model/` | the Verilog-A envelope model, its characterisation and fit, the model bench and the bit-error runs |
| `benches/` | ngspice decks, one a bench, and shared fixtures (coil model, generated envelopes) |
| `uluwa/` | Python package: envelope PWL, dout measurement, bit-error count and the frame record |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | klayout.db scripts of the drawn leaves and their shared helper `leaf.py`, the pictures, finger merging for the chain, the rule-margin, wiring-symmetry and kick scripts |
| `signoff/` | sign-off configurations, the copied locks, the crossings configuration and the open list |
| `doc/` | datasheet, design review table, design notes, the frame and bit-error records, the datasheet's plots and their scripts (`doc/plots/`) |
