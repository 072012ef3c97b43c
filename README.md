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

RESULTS_TABLE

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

One 10 kb/s chain run (rx10k_100mv at tt_27c_1v20, the deck that the
final sign-off run wrote, rerun alone under `/usr/bin/time`) took 369 s of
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
