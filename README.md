# ULUWA

ULUWA is a 13.56 MHz wake-up receiver macro on IHP SG13G2 for a body-worn
sensor patch. It holds the patch near 1 uW until a reader sends a 16-bit
Manchester-coded on-off-keyed wake pattern, at 10 kb/s or, with `fast` high,
at 100 kb/s on ten times the bias. A threshold-compensated MOS doubler
rectifies the carrier, an averaging threshold follows its mean, a
constant-gm rail-to-rail preamplifier with three NMOS and three PMOS pairs
compares the two, and a Schmitt trigger drives `dout`. Every block is
hand-written SPICE with sg13_lv devices, rhigh and cap_cmim.

```
 coil + match (bench, Q = 20)
 rf_in --> detector --hold--+--> carrier filter --> + preamp -- out --> schmitt --> dout
             ^              +--> averager ---thr--> -  (6 pairs, tails,
             | replicas,        (R into C, C x10        folded-cascode summer)
             | bleed             by fast, lift,                ^
             |                   divider at 100 kb/s)          |
 iref --> bias (cascoded mirrors, 1 + 9 unit sections by fast) -+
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

All figures come from the schematic (no layout is drawn yet), from the
sign-off run that `.ci/run` made of this tree (`signoff run
signoff/uluwa.toml`, copied from its `spec/values.csv`). Offsets are the
mean minus and plus three sigma of 30 fixed-seed mismatch samples at the
typical corner. Supply current is specified at the typical corner, and the
mismatch runs of the offset rows are made there. The verdict of that run is SIGNOFF OPEN, and every row that it
misses stands in `signoff/pending`.

Locked rows of the specification:

| Row | Limit | Unit | tt_27c_1v20 | ss_0c_1v08 | ff_70c_1v32 |
|---|---|---|---|---|---|
| function_typical | ≤ 0 |  | 0 |  |  |
| errors_100mv_10k | ≤ 0 |  | 0 | 0 | 0 |
| errors_100mv_100k | ≤ 0 |  | 0 | 0 | 0 |
| errors_500mv_10k | ≤ 0 |  | 0 | 0 | 0 |
| errors_500mv_100k | ≤ 0 |  | 0 | 0 | 0 |
| amplitude_100mv_10k | ≥ 95, ≤ 100 | mV | 97.5 | 97.5 | 97.7 |
| amplitude_100mv_100k | ≥ 95, ≤ 100 | mV | 98.0 | 98.0 | 98.1 |
| amplitude_500mv_10k | ≥ 500, ≤ 525 | mV | 512 | 513 | 512 |
| amplitude_500mv_100k | ≥ 500, ≤ 525 | mV | 510 | 510 | 506 |
| pwd_100mv_10k | ≤ 10 | % of a half-bit | 0.871 | 0.744 | 2.40 |
| pwd_100mv_100k | ≤ 10 | % of a half-bit | 5.53 | 5.00 | 9.21 |
| pwd_500mv_10k | ≤ 10 | % of a half-bit | 4.37 | 8.51 | 1.48 |
| pwd_500mv_100k | ≤ 10 | % of a half-bit | 5.57 | 9.39 | 3.71 |
| supply_10k | ≤ 0.8 | uA | 0.235 |  |  |
| supply_100k | ≤ 8 | uA | 1.80 |  |  |
| offset_low_10k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -3.13 to 4.97 |  |  |
| offset_mid_10k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -3.70 to 5.82 |  |  |
| offset_high_10k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -3.09 to 5.11 |  |  |
| offset_low_100k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -3.53 to 3.04 |  |  |
| offset_mid_100k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -3.10 to 3.20 |  |  |
| offset_high_100k | ≥ -15, ≤ 15, mean ± 3σ, 30 samples | mV | -3.62 to 4.05 |  |  |
| gm_flat_10k | ≤ 15 | % | 7.88 | 6.35 | 10.5 |
| gm_flat_100k | ≤ 15 | % | 6.58 | 9.19 | 7.53 |
| model_delay | ≤ 15 | % | not measured, the model is not built |  |  |

The project's own rows, for the review's findings (see
`doc/design_review.rst`):

| Row | Limit | Unit | tt_27c_1v20 | ss_0c_1v08 | ff_70c_1v32 |
|---|---|---|---|---|---|
| detector_hold_100mv | ≥ 50 | mV | 81.7 | 87.0 | 70.9 |
| detector_hold_525mv | ≥ 600 | mV | 740 | 749 | 713 |
| detector_chold_10k | ≤ 1.5 | pF | 1.29 | 1.35 | 1.42 |
| detector_chold_100k | ≤ 2.0 | pF | 1.82 | 1.91 | 1.73 |
| detector_slope_10k | ≥ 0.1 | V/us | 0.215 | 0.115 | 0.383 |
| detector_slope_100k | ≥ 0.5 | V/us | 0.934 | 0.706 | 0.896 |
| detector_skew_100mv_100k | ≥ -0.4, ≤ 0.4 | us | 0.0811 | 0.0217 | 0.0172 |
| detector_skew_525mv_100k | ≥ -0.4, ≤ 0.4 | us | -0.35 | -0.502 | -0.216 |
| detector_skew_100mv_10k | ≥ -4, ≤ 4 | us | 0.545 | 0.552 | 0.487 |
| detector_skew_525mv_10k | ≥ -4, ≤ 4 | us | -0.656 | -1.87 | -0.0493 |
| quiet_lift_10k | ≥ 7 | mV | 10.6 | 13.0 | 9.60 |
| quiet_lift_100k | ≥ 7 | mV | 10.1 | 11.4 | 12.3 |
| quiet_dout_10k | ≤ 100 | mV | < 0.001 | < 0.001 | 0.0038 |
| quiet_dout_100k | ≤ 100 | mV | < 0.001 | < 0.001 | 0.0038 |
| offset_quiet_10k | ≥ -7, ≤ 7, mean ± 3σ, 30 samples | mV | -3.18 to 4.98 |  |  |
| offset_quiet_100k | ≥ -7, ≤ 7, mean ± 3σ, 30 samples | mV | -3.69 to 3.15 |  |  |
| range_quiet_start_errors | ≤ 0 |  | 0 | 2 | 0 |
| range_quiet_start_pwd | ≤ 10 | % of a half-bit | 25.4 | 200 | 5.88 |
| range_return_errors | ≤ 0 |  | 0 | 0 | 0 |
| schmitt_hysteresis | ≥ 100, ≤ 200 | mV | 165 | 191 | 139 |

Stretch rows, printed and gating nothing: gm deviation 10.5% (10 kb/s,
ff_70c_1v32) and 9.2% (100 kb/s, ss_0c_1v08) against 8%, and at 50 mV peak
one half-bit error at 10 kb/s (ss_0c_1v08) and four at 100 kb/s
(ff_70c_1v32), against none.

## Sign-off

The project needs `signoff`, the sign-off command installed on this
machine (`signoff help`). CI runs `signoff run` on `signoff/uluwa.toml`,
which includes the locked rows in `signoff/uluwa.limits.toml` and the
project's own rows for the detector, the quiet threshold, the quiet offset,
range changes and the Schmitt trigger. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands on the open list
in `signoff/pending`, which CI prints.

## Set-up and use

```
python3 -m pip install '.[test]'
make
```

The first command installs the `uluwa` package (Manchester envelopes and
the dout measurement) with pytest. `make` runs the whole chain at the
typical corner on the pattern segment and prints its half-bit errors and
pulse-width distortion. `make test` runs what CI runs: pytest, `signoff run`
on each configuration in `signoff/`, and the open list. `.ci/run` installs
the system and Python packages first and then calls `make test`.

## Run time

One 10 kb/s chain run (rx10k_100mv at tt_27c_1v20, the deck that
`signoff sim` wrote for it, rerun alone under `/usr/bin/time`) took 369 s of
CPU time (365 s user, 4 s system) on one thread, against a budget of
10 CPU minutes. That includes the quiet operating point and the three 6 us
amplitude pre-runs. The pattern run holds 333,508 time points over 500 us,
and its largest step is 1.5 ns, the limit that the deck sets (about 49
steps a carrier period). ngspice peaked at 2.0 GB of memory.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a block, and the top `uluwa` that wires them |
| `benches/` | ngspice decks, one a bench, and shared fixtures (coil model, generated envelopes) |
| `uluwa/` | Python package: envelope PWL and dout measurement |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the copied lock and the open list |
| `doc/` | design review table and design notes |
