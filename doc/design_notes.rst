Design notes
============

These notes keep each failure that we met while building the first transistor
chain, with its cause and the fix. Figures name the bench and corner that gave
them. They come from the schematic unless a note says that the core was
extracted.

Bias
----

Off sections leaked at the fast corner
   The first bias had no pull-ups on the switched NMOS sections. At ff, 70 C
   and fast = 0, an off 9-unit section still sank about 2 nA, because this
   kit's lv NMOS threshold is very low and its gate sat at vss with the full
   drain voltage across it. We added a small PMOS from vdd to the node between
   each switched sink and its cascode, on while fast is low. The cascode then
   sees a negative gate-source voltage and the section leaks a few pA.

Pass devices drew gate current
   A w = 0.15 um, l = 40 um NMOS pass with 1.12 V across its oxide drew 18 nA of
   gate tunnelling current at ff, 70 C, which is several units of the line that
   it was meant to pass. The passes are now short and narrow (l = 2 um and 4 um).
   PMOS gates tunnel about a hundred times less, so the P lines keep PMOS passes.

Wide devices ran off the unit current
   Multi-unit devices drawn as one wide finger carried a different current
   density from the unit, because of the narrow-width effect at w = 0.15 um.
   Every multi-unit mirror device is now drawn as unit-width fingers (ng equal
   to the unit count).

Switched gate lines starved the bias after a range change
   With fast low, the first bias held the switched gate lines (nbias_sw,
   pbias_sw, ncasc_sw, pcasc_sw) at the rails, and about 1600 um2 of NMOS gate
   and 790 um2 of PMOS gate hung on them. Raising fast shared that charge
   with the live lines. nbias fell from 0.26 V to 0.11 V, ncasc from 0.47 V to
   0.11 V and pbias rose from 0.89 V to 1.13 V, and the lines took 115 to
   131 us to recover at the 50 nA reference. The lift collapsed meanwhile and
   dout went high for about 39 us in quiet. Every section now keeps its gate
   on the live line and is switched in its drain path by fast or fast_b, so
   a range change moves charge only on the fast pin. The pass devices and
   the pull-ups of the old scheme are gone. An off section pulls its own
   drain to the rail, and the switch above it then sits with a reverse
   gate-source voltage. After the change the gm bench gave 7.1% and 6.7%
   (tt_27c_1v20), 6.6% and 9.2% (ss_0c_1v08) and 10.5% and 6.7%
   (ff_70c_1v32) for the 10 kb/s and 100 kb/s ranges, and the idle bench gave
   0.215 uA and 1.79 uA at tt, all on the schematic.

dout still pulses when fast is raised
   With the gate lines live, raising fast in quiet still sends dout to the
   supply for about 1 us (idle bench, every corner). A waveform run at
   tt_27c_1v20 shows why. The PMOS tail and top-source sections switch on
   within 0.1 us, and the summer mirror, whose node carries the two 40 um2
   sinks, takes about 1 us to follow from 0.30 V to 0.66 V. Until then the
   sinks take the 10 kb/s current while the pairs and the folding device
   deliver the 100 kb/s current, and out rises to the rail.

   - Attempt 1, ramped range lines. Two current-starved inverters (5 nA a
     side) drove fast_b and a ramped copy of fast into the blocks, each with
     a capacitor to vss. With 200 fF a stage the pulse stayed. With 400 fF
     a stage, a ramp of about 100 us, dout stayed low on both toggles at tt
     and ff, the ff power-up held dout low in both ranges, and range_change
     at tt lost no half-bit (quiet_start_pwd 8.6%). At ss_0c_1v08 the idle
     run stopped with timestep too small on iref when the second stage
     switched, with or without a cascode over its sink. The change is not
     in the design.

   With the drawn core extracted (tt_27c_1v20) the edge also reaches the
   inputs. Within 0.1 us sig rises by 36 mV, hold by 18 mV and thr by
   22 mV, and dout is high from 200.11 us to 201.35 us. In a scratch copy of
   the idle bench on the schematic, preamp included, every switch gate got
   its own ideal copy of fast or fast_b with the pin's 0.1 us edge, and we
   held one group at its old level at a time. A step is the largest change
   within 10 us of the edge.

   .. list-table:: Paths held at their old level, fast raised at 200 us, schematic, tt_27c_1v20
      :header-rows: 1

      * - Held
        - sig step (mV)
        - hold step (mV)
        - thr step (mV)
        - dout high (us)
      * - nothing, netlist as drawn
        - +25.6
        - +18.8
        - +21.7
        - 0.84
      * - nothing, separate copies of fast
        - +25.0
        - +18.5
        - +19.6
        - 0.87
      * - detector bleed switch
        - +21.9
        - +16.4
        - +19.0
        - 0.86
      * - detector replica switches of M1 and M2
        - +24.5
        - +18.7
        - +18.8
        - 0.90
      * - preamp NMOS tail switches
        - +19.8
        - +13.6
        - +19.1
        - 0.89
      * - preamp PMOS tail switches
        - +7.4
        - +8.5
        - -5.5
        - 3.66
      * - preamp top-source switches
        - +27.6
        - +20.3
        - +56.6
        - 1.95
      * - preamp fold-line switch
        - +24.0
        - +17.8
        - +19.8
        - 0.99
      * - every preamp switch
        - +2.7
        - +2.8
        - +0.2
        - 0
      * - averager range switch
        - +22.1
        - +17.1
        - +2.1
        - 1.28
      * - averager park switch, or fast bleed switch
        - +25.0
        - +18.5
        - +19.6
        - 0.87
      * - every detector and averager switch
        - +18.3
        - +14.3
        - +1.9
        - 1.38
      * - none, sig, hold and thr on 1 uF
        - 0
        - 0
        - 0
        - 1.11
      * - none, thr on 1 uF
        - +22.1
        - +17.0
        - 0
        - 1.38
      * - none, sig and hold on 1 uF
        - 0
        - 0
        - +18.8
        - 0.74

   Holding every preamp switch removed both the step and the pulse. The
   PMOS tail sections carry most of the step. tail_p1 and tail_p2 rise from
   0.40 V to 0.50 V and couple through the gates of the PMOS pairs into both
   inputs, and thr takes the larger share once the range switch has cut it
   from park. The detector's bleed and replica switches add 3 to 4 mV to
   sig and about 2 mV to hold. Holding one preamp group leaves the summer
   out of balance at the new bias, so those rows show the coupling, not a
   cure. With sig, hold and thr each on 1 uF, dout still stayed high for
   1.11 us. The input step
   only stretches or shortens a pulse whose cause is the summer mirror, so
   keeping the edge off the inputs cannot clear the row alone. Ideal linear
   ramps of equal length on every switch gate gave dout high for 1.23 us
   at 1 us, 2.33 us at 10 us and 4.69 us at 30 us, and only a 100 us ramp
   kept it low. While the mirror node charges, out sees the charging
   current as an imbalance, and a ramp helps only once that current stays
   below what the quiet lift unbalances.

   - Attempt 2, a dout hold-off. In the Schmitt trigger ready is the NAND
     of fast and a timer node, settle. While ready is low, a PMOS holds mid
     high and a series NMOS cuts the input stack from mid. One 5 nA bias
     unit discharges the cmim on settle. Clearing fast pulls out low, so
     ready rises at once and that edge is not held off. The Schmitt gained
     the pins fast and nbias. With 42 fF and NMOS of 0.3 um by 0.5 um to
     1 um, dout stayed low on both toggles at the three corners, but the
     10 kb/s sleep current at ff rose by 5.5 nA (0.2739 uA against
     0.2684 uA).
   - Attempt 3, minimum NMOS in the timer and the ready gate. They added
     0.5 nA at ff, but the hold-off at ss fell to 3.7 us, so the capacitor
     went to 54 fF. ready now stays low for 5.3 us, 6.6 us and 8.2 us at
     ss_0c_1v08, tt_27c_1v20 and ff_70c_1v32, and out is last high at
     201.17 us, 201.28 us and 201.52 us (extracted core, scratch deck).

   The idle bench gives these figures with attempt 3
   (``signoff sim signoff/uluwa.toml idle --corner NAME``).

   .. list-table:: Idle bench before and after attempt 3, extracted core
      :header-rows: 1

      * - Figure
        - tt before
        - tt after
        - ss before
        - ss after
        - ff before
        - ff after
      * - dout_fast_raised_mv
        - 1200
        - 0.006
        - 1080
        - 0.008
        - 1320
        - 0.005
      * - dout_fast_cleared_mv
        - 0.0002
        - 0.0002
        - 0.00005
        - 0.00005
        - 0.004
        - 0.005
      * - idd_10k_ua
        - 0.2235
        - 0.2234
        - 0.2273
        - 0.2273
        - 0.2684
        - 0.2690
      * - idd_100k_ua
        - 1.821
        - 1.820
        - 1.759
        - 1.759
        - 2.217
        - 2.215

   dout_fast_raised_mv also held at the seven crossings (below 0.011 mV).
   At tt, rx100k_100mv lost no half-bit with pwd_pct 2.50% (2.46% before),
   range_quiet_start lost none with 8.42% as before, and range_return lost
   none. The series NMOS raises the Schmitt hysteresis by 1 mV to 2 mV, to
   194 mV at ss_0c_1v08 and 1.32 V (192 mV before), and delay_spread_100k
   at ss_0c_1v08 moves from 0.10069 us to 0.10077 us. The inputs still
   step when fast is raised, and the envelope model holds no hold-off.

Power-up with the averager empty
   All nodes start at 0 V and the supply ramps in 10 us (idle bench). hold
   rises with the supply to 0.12 V at tt, while thr, on the averager's
   14.8 pF, stays near 20 mV. The 50 nA reference needs about 100 us to
   bring nbias to 0.25 V through the gate load of the long sinks, and ncasc
   follows only after 150 us, so the bleed cannot pull hold below thr
   until then. dout is high from 5 us to 58 us after the ramp starts, and
   again from 117 us to 141 us while ncasc comes up (tt, 10 kb/s).

   With the range hold-off of the previous note in place, the idle bench
   gave the figures of the "before" columns below. At tt and 10 kb/s dout
   was high from 119 us to 135 us after the ramp started, while ncasc rose
   from 0.07 V to 0.24 V and pbias was still 40 mV to 60 mV above its level.
   At ss it was high from 131 us to 148 us at 10 kb/s and from 119 us to
   130 us at 100 kb/s. At ff and at tt, 100 kb/s, it stayed low.

   - Attempt 1, the ramped range lines of the previous note, held dout low
     at power-up at ff only and stopped the ss run.
   - Attempt 2, a start-up kick in the bias block. A node, start, rides up
     with the supply on a 54 fF cmim to vdd. It drives NMOS followers from
     vdd into nbias and ncasc and NMOS pull-downs from pbias and pcasc, and
     two master units on nbias discharge it, so the kick ends as nbias
     nears its level. The first versions pulled pbias down to vss, through
     two stacked NMOS of l = 4 um or through a switched sink of l = 2 um,
     and raised the 10 kb/s sleep current at ff_70c_1v32 from 0.282 uA to
     0.305 uA and 0.351 uA. An off NMOS of 0.15 um width at zero gate-source
     voltage leaks 1 to 4 nA at ff and 70 C, and every PMOS mirror copies
     what leaks into the 10 nA pbias branch. The pull-downs now end on
     nbias, so once start is low every kick device sits with its gate
     below its source, and the sleep current moved by under 0.3 nA.
     Followers ended only by a cascoded sense on ncasc took nbias to 0.43 V
     at tt, and a sense device of l = 10 um ended the kick 40 mV to 53 mV
     short of nbias's level at the three corners. With two master units,
     5 us after the ramp nbias sits 21 mV above, 4 mV below and 27 mV above
     its level (tt, ss, ff), pbias 40 mV to 64 mV below its level, and ncasc
     up to 0.22 V above it. dout still went high after the ramp, until
     14.1 us after the ramp started at tt in both ranges, 30.8 us at ss
     (10 kb/s) and 15.8 us at ff (100 kb/s). At 10 kb/s hold rises to
     0.14 V (tt) and 0.16 V (ss) during the ramp, the 30 nA bleed takes it
     below thr only at 12.9 us and 27.6 us, and out then needs a few
     microseconds to come down from the supply. The kick alone does not
     clear the rows.
   - Attempt 3, a power-up timer in the Schmitt trigger, without the kick.
     A node, wake, rides up with the supply on a cmim to vdd and holds
     ready low in both ranges. ready is now the NOR of wake and of fast and
     settle together. One bias unit under an ncasc cascode discharges
     wake, so the timer starts only once nbias and ncasc carry current, and
     the Schmitt gained the pin ncasc. With 54 fF both rows held at the
     three corners. ready rose 136 us, 164 us and 65 us after the ramp
     started at 10 kb/s (tt, ss, ff), and 136 us, 163 us and 61 us at
     100 kb/s. At tt and 10 kb/s out still sat at 0.53 V, inside the
     hysteresis, when ready rose, and the start-up time followed the
     reference's charge of nbias.
   - Attempt 4, both, with 0.29 pF on wake (14 um by 14 um). The kick
     brings the lines up within the ramp, the timer starts with them, and
     ready rises 32 us to 37 us after the ramp ends. out is below 0.3 V at
     least 15 us before that (ss, 10 kb/s, the latest case). This is in the
     design.

   Once start and wake are at vss, every kick device has its gate below
   its source and the timer's unit has no drain voltage, so neither adds
   current, and the quiet lift and the range toggles are unchanged. The
   figures below come from
   ``signoff sim signoff/uluwa.toml idle --corner NAME --out FOLDER`` on the
   tree before the change (commit e419e4a) and after attempt 4, extracted
   core.

   .. list-table:: Idle bench before and after attempt 4, extracted core
      :header-rows: 1

      * - Figure
        - tt before
        - tt after
        - ss before
        - ss after
        - ff before
        - ff after
      * - dout_power_up_10k_mv
        - 1200
        - 0.0007
        - 1080
        - 0.0007
        - 0.0044
        - 0.0044
      * - dout_power_up_100k_mv
        - 0.0007
        - 0.0007
        - 1080
        - 0.0007
        - 0.0044
        - 0.0044
      * - dout_fast_raised_mv
        - 0.0027
        - 0.0021
        - 0.0041
        - 0.0038
        - 0.0049
        - 0.0044
      * - dout_fast_cleared_mv
        - 0.0002
        - 0.0002
        - 0.00002
        - 0.00002
        - 0.0046
        - 0.0049
      * - idd_10k_ua
        - 0.2285
        - 0.2283
        - 0.2326
        - 0.2325
        - 0.2825
        - 0.2826
      * - idd_100k_ua
        - 1.872
        - 1.870
        - 1.811
        - 1.809
        - 2.376
        - 2.373
      * - thr_hold_10k_mv
        - 7.86
        - 7.85
        - 8.37
        - 8.36
        - 7.51
        - 7.50

   We take the start-up time from the end of the supply ramp to the rise
   of ready, after which dout follows out. Scratch copies of the idle
   deck's power-up with the coil driven at 100 mV peak checked what dout
   does then, taking each dout pulse against the length of its chip. At
   10 kb/s every chip of 50 us from 40 us after the ramp was followed,
   within +4% to -3%, at the three corners, and with the carrier on from
   the end of the ramp (tt) dout rose 0.24 us after ready. At 100 kb/s the ramp lifts thr to about 0.2 V on its small
   capacitor, and thr comes down with the averager's time constant. Chips
   of 5 us from 40 us after the ramp were missed up to the third (tt) and
   the fifth (ss), then came out short, and were within 10% from the 13th
   (tt), 18th (ss) and 5th (ff) chip on. The 26-bit preamble from quiet
   covers this.

   .. list-table:: Start-up after a 10 us ramp, extracted core
      :header-rows: 1

      * - Corner
        - ready, 10 kb/s
        - ready, 100 kb/s
        - first 100 mV chip followed, 100 kb/s
      * - tt_27c_1v20
        - 31.9 us
        - 34.2 us
        - 70 us
      * - ss_0c_1v08
        - 36.9 us
        - 35.8 us
        - 90 us
      * - ff_70c_1v32
        - 35.2 us
        - 35.7 us
        - 40 us

   At the seven crossings (``signoff sim
   signoff/crossings/uluwa_crossings.toml idle --corner NAME``) both
   power-up rows held and ready rose 30 us to 40 us after the ramp. The run
   at ss_0c_1v08_bcs now completes, with the change and without it, where
   it gave 1081 mV in both ranges. quiet_lift_10k reads 6.98 mV there
   against 7 mV, the same with and without the change.

   The kick takes its drive from the ramp through 54 fF, so it fades as the
   ramp slows, and the timer then waits for the reference. In scratch runs
   with a 100 us ramp, start reached only 0.04 V to 0.20 V, ready rose
   73 us (tt) and 95 us (ss) after the ramp at 10 kb/s and 25 us after it
   at ff, 100 kb/s, and dout stayed low after the ramp. With a 1 ms ramp
   the timer ran out during the ramp, and dout followed out to the supply
   while the supply was between 0.30 V and 0.45 V (tt) and 0.41 V and
   0.49 V (ss). No row reads dout during the ramp.

   With ``signoff sim signoff/uluwa.toml BENCH --corner tt_27c_1v20``
   (extracted core), rx100k_100mv lost no half-bit with pwd_pct 4.27%
   (4.28% before),
   range_quiet_start lost none with 6.12% (6.10% before), and range_return
   lost none with 3.37% (3.37% before). The schmitt bench gives the same
   hysteresis as before at the three corners, gm_dev_10k_pct moves from
   7.762% to 7.755% and delay_10k_us from 3.650 us to 3.655 us (tt). The
   schmitt bench and the model's Schmitt deck now tie nbias and ncasc to
   vdd. With no bias, wake floated near 0.62 V at ss, held ready at
   0.96 V and raised the hysteresis at 1.32 V from 194 mV to 197 mV.

Density scaling rejected
   We tried scaling the master's density tenfold instead of switching sections.
   The units then reached VGS = 0.55 V at 50 nA, in strong inversion, which moves
   the tail knees with the range (the case that the review found for the tails).
   We kept fixed density with switched 1-unit and 9-unit sections.

Detector
--------

PMOS series device could not conduct at 100 mV
   With M2 a PMOS whose gate sits one replica V_SG below hold, hold stayed at
   0.22 mV after 4 us at 100 mV peak (tt, 100 kb/s, detector bench). The gate
   would have to sit below vss. M2 is now an NMOS whose gate is coupled to X
   through cmim and held one replica V_GS above it.

Gate coupling too weak
   A 0.2 pF coupling capacitor into M2's gate with 1 um2 fingers divided the
   swing of X by 0.68, and hold reached only 30 to 40 mV at 100 mV peak. The
   coupling is now 0.49 pF and the fingers 0.25 um2.

Oversized diodes starved X
   Clamp and series devices of 100 to 160 fingers loaded X against the 2.9 pF
   coupling capacitor, cut its swing to 0.13 V peak to peak, and left hold at
   10 to 25 mV. M1 is now 40 fingers and M2 20.

Clamp gate pumped low at 525 mV
   The swing of X coupled into the clamp gate through its overlap
   capacitance. The gate averaged 85 mV, X dipped to -266 mV and hold reached
   only 583 mV. A 1 pF cmim from the clamp gate to vss holds it, and hold now
   reaches about 740 mV.

Resistor bleed did not help
   A resistor from hold to vss left the doubler offset at 123 mV, because the
   diodes' reverse currents dominate the load on hold, and the fall at 525 mV
   stayed late. We replaced it by a follower from thr that bleeds hold only at
   large carriers.

Fixed replica current slowed the fast rise
   With M2's replica not switched by the range, the 100 mV rise at 100 kb/s
   slipped from 0.77 us to 1.00 us. The replica now has a switched section.

Doubler offset above its target
   At 100 mV peak the doubler offset is about 118 mV (detector bench, tt)
   against the planned 30 mV, and hold is near 80 mV. A diode whose gate sits
   one replica V_GS from its anode still conducts backwards at the replica
   density for most of the carrier cycle, so each stage gives up 55 to 70 mV.
   The chain still recovers the pattern at 100 mV, so we kept the circuit and
   moved the threshold instead (see the averager notes).

Changing the bleed did nothing at 100 kb/s
   Cutting the switched bleed from 70 nA to 20 nA or to nothing left the
   100 mV, 100 kb/s pulse-width distortion at 14.5% (rx100k_100mv, tt). The
   clamp's and M2's reverse currents set the fall at that amplitude.

Hold node carried 1.6 and 2.5 pF
   With the preamp and averager as load, the whole capacitance on hold came
   to 1.53 to 1.63 pF at 10 kb/s and 2.47 to 2.55 pF at 100 kb/s against
   1.5 and 2.0 pF, and the 10 kb/s fall at 525 mV was 0.099 V/us at ss.
   The preamp's sig input behind the carrier filter, the resistor ends and
   M2 alone put about 0.75 pF and 1.7 pF there, so the 0.79 pF hold
   capacitor was most of the excess. We tried three sizes on the detector
   benches (catch devices and lift of the preamp notes in place, core
   extracted before the symmetry work).

   - Attempt 1, 0.4 pF. 1.17 pF and 2.09 pF at ss_0c_1v08, so the 100 kb/s
     row still missed.
   - Attempt 2, no capacitor. 0.75 to 0.80 pF and 1.66 to 1.76 pF, but hold
     at 100 mV fell from 57.8 mV to 54.9 mV at ff_70c_1v32 as its ripple
     grew, and detector_steady_margin_100k fell to 6.6 mV there.
   - Attempt 3, 0.21 pF (12 um square). 0.98 to 1.00 pF and 1.88 to
     1.95 pF over the three corners, slope_10k 0.157 V/us at ss, and the
     steady margins 7.5 and 7.3 mV at ff. This is the design.

Averager and carrier filter
---------------------------

Parked capacitor loaded thr
   With the parked 9/10 capacitor hanging on thr through its own resistor,
   thr reached 0.205 V after 190 us of 0.5 V peak at 100 kb/s from quiet,
   against a hold mean of 0.329 V (tt). Hung on hold with its own lift, it
   reached 0.316 V against 0.315 V. Note that the two resistors then act in
   parallel at 10 kb/s, so the 10 kb/s time constant is about 2 bits instead
   of 4.

10 kb/s time constant off centre
   averager_tau_10k read 5.86 bits at ss_0c_1v08 and 2.47 bits at
   ff_70c_1v32 against a window of 2.4 to 5.8 bits. The spread, 2.38 to 1,
   comes from rhigh and cap_cmim together and fits the window's 2.42 to 1
   only when centred. At 10 kb/s the parked capacitor sets the time
   constant, so we cut it by 1.7% (95.9 um square). The detector bench then
   gives 5.77, 3.97 and 2.43 bits at ss, tt and ff. The margin is thin at
   both ends, and a wider window would need a different resistor or
   capacitor kind for one of the two.

Range switch tunnelled into the lift
   A 0.3 um by 0.5 um NMOS in the range switch added 7 mV to thr - hold at
   10 kb/s at ff, 70 C through gate tunnelling. The switch NMOS is now
   0.15 um by 0.13 um.

Carrier filter pole ten times too low
   The carrier filter was sized as 0.8 MOhm into 0.1 pF, but the preamp's
   sig input is about 1.5 pF while its PMOS pairs conduct near ground. The
   pole fell to about 0.15 MHz, and because the crossing sits high on the hold
   swing its lag was larger on the rise. High pulses at 100 mV, 100 kb/s came
   out 15.9% short (rx100k_100mv, tt). At 52 kOhm the pole is near 2 MHz and
   the figure fell to 14.5%, with the decision delay down from 1.66 us to
   1.27 us.

Threshold too high at 100 mV and 100 kb/s
   At 100 mV the doubler's output grows faster than the carrier, so a
   threshold at the full mean plus the lift crosses at about 80% of the tank
   envelope. The rise then takes 0.8 us to reach it and the fall 0.35 us. At
   100 kb/s we now divide the threshold to 0.73 of the mean by a switched
   rhigh string from the middle of the main resistor to vss. The divider left
   the lift near 10 mV, and rx100k_100mv at tt went from 14.5% to 5.7%, while
   rx100k_500mv went from 3.2% to 7.7%. The 100 kb/s chain benches now carry
   an 8-bit preamble so that the divided threshold settles before the
   measured segment, since the deck's start level assumes the full mean.

Fast bleed starved by the divided threshold
   With the follower's gate on the divided 100 kb/s threshold, it barely
   conducted at ss, 0 C, and 0.5 V pulses at 100 kb/s came out 13.8% long
   (rx100k_500mv, ss_0c_1v08). Halving or quartering its source resistor
   changed that only to 13.5% and 13.2%. With its gate on the parked
   capacitor, which holds the full mean, and twice the width, the figure is
   9.4% at ss and 5.6% at tt.

Lift spread over corners
   A 0.15 um by 20 um lift PMOS on pbias gave thr - hold of 7.4 mV at ss and
   16.7 mV at ff in the 100 kb/s range (idle bench). Its width differs from
   the unit's, so the narrow-width effect does not track, and at ff the
   preamp also pushes about 0.4 nA into thr. A PMOS of the unit's width and
   16 times its length gives 9.6 mV to 13.0 mV over the three corners.

Quiet start at 100 kb/s still late
   After a quiet start with fast set in quiet, an 8-bit preamble at 0.5 V
   peak and 100 kb/s does not settle the 1.48 pF threshold, whose time
   constant is near 38 us. The first high pulse of the pattern then ends
   late (range_change bench, 25.4% at tt, 5.9% at ff), and at ss two
   half-bits are lost. Hanging the parked capacitor on hold removed the
   worst of it, but the rows range_quiet_start_errors and
   range_quiet_start_pwd stay open.

Slow fall at 525 mV, ss, 100 kb/s
   On the detector bench the fall from hold to the divided threshold at
   525 mV takes 0.50 us longer than the rise at ss_0c_1v08, against a project
   row of 0.4 us. The whole chain at that corner meets its pulse-width row
   (9.4%), so the detector row stays open while we look for more bleed at
   large carriers that does not touch the 100 mV case.

Parked string halved the 10 kb/s time constant
   With the parked string hung on hold, the main and parked resistors acted
   in parallel at 10 kb/s, 13.5 MOhm into 14.8 pF, about two bits. A switch
   at the foot of the parked string now cuts it off at 10 kb/s, and the
   threshold capacitor and the parked capacitor were resized for the
   preamp's thr input, which adds about 0.7 pF at 100 kb/s bias and had
   taken the 100 kb/s constant to 5.9 bits. The detector bench gives 4.00
   and 4.12 bits at tt_27c_1v20 (schematic), 5.84 and 5.56 at ss_0c_1v08 and
   2.43 and 2.68 at ff_70c_1v32.

Steady carrier ended with dout low at 10 kb/s
   Without a divider at 10 kb/s, thr settled at hold plus the lift under a
   steady carrier, and dout fell while the carrier was still on. The
   divider now acts in both ranges, so thr settles below hold. The margin,
   hold minus thr under a steady 100 mV carrier, is 13.4 and 16.8 mV at tt
   but only 4.6 and 0.44 mV at ff_70c_1v32 (detector bench, schematic), and
   the 7 mV rows stay open there.

Lift followed the resistor corner
   The lift was a fixed mirror current into rhigh, so it moved with the
   rhigh corner rather than with the offset. It now comes from a Widlar
   source on nbias that puts a voltage across 9 MOhm of the same rhigh, and
   1/32 of that branch feeds each resistor end. The lift is then a ratio of
   rhigh values. It still rises with temperature, and at 1/24 it reached
   14.5 mV at ff_70c_1v32 and took pwd_100mv_100k to 11.2%. At 1/32 it
   reads 7.9 and 8.6 mV at tt, 7.1 and 7.5 mV at ss and 11.1 and 12.6 mV at
   ff (idle bench, schematic).

Resistor strings started empty
   The strings carry about 2 pF of their own, and an .ic on thr alone left
   them uncharged, so thr fell 20 to 33 mV in the first quiet chip of every
   chain run. The chain fixture now forces hold for the first nanosecond,
   from halfway between its quiet and carrier levels, and then releases
   it. The forcing switch is a resistor of 1 Ohm or 1e15 Ohm, since a
   switch read as zero in the AC analysis.

Threshold drift read from the data
   Taken as the change of thr from the start to the end of the pattern, the
   drift read 7.4 mV even with a settled start, because thr follows the
   data runs. The chain benches now take the change of thr over the one bit
   before the pattern, between two points with the same data before them,
   at the ends of quiet chips so that carrier ripple stays out, and scale it
   to the four bits of the pattern.

Fast bleed resistor at 100 kb/s
   A 0.15 MOhm resistor beside the fast bleed at 100 kb/s took
   rx100k_500mv at ss_0c_1v08 from 9.47% to 7.99% (schematic). The follower
   is now wide (w = 8 um, l = 2 um, four fingers) because the divider at
   10 kb/s lowers its gate by about 0.1 V.

Quiet start after a longer preamble
   From quiet at 100 kb/s, thr comes within 2% of its settled level after
   14 Manchester zeros at tt and 20 at ss (range_change bench, schematic),
   so the bench now sends 26. The first pattern pulses still end late,
   10.4% at tt and 15.7% at ss with the core extracted, with no half-bit
   lost. The fast bleed's gate sits on the parked capacitor, which takes
   about 38 bits to follow the mean from quiet, so the 0.5 V fall stays
   slow. Driving the follower from thr through a PMOS source follower was
   the next fix on our list.

   The 0.21 pF hold capacitor of the detector notes came first. With the
   whole node near 1 to 1.9 pF instead of 1.6 to 2.5 pF, hold falls 1.3 to
   1.6 times as fast after a 525 mV burst (detector_slope rows), and
   range_quiet_start_pwd read
   6.84% at ss_0c_1v08 on the old core, then 6.12%, 6.65% and 5.19% (tt,
   ss, ff) in the CI run of f0f3760 with the symmetric core. The row is
   met, so the source follower was not tried.

Preamplifier
------------

Stealing pairs tunnelled into thr
   With the stealing pairs drawn like the main pairs (6.6 um by 8 um PMOS),
   thr - hold in quiet read 45 mV at 10 kb/s and 85 mV at 100 kb/s in the
   whole chain (idle bench, tt) instead of 10 mV. The IP3 source carries 25%
   more than IN2 can take, so in quiet it leaves saturation and MP5-6 sit
   with about 1.05 V across their oxide, pushing 2.4 nA into thr. The
   stealing pairs are now 1 um long, NMOS 1 um and PMOS 0.9 um wide, sized on
   the gm sweep. Quiet lift returned to 11 mV, and the worst gm deviation
   over the corners went from 11.5% to 10.5%.

Stealing pair tunnelled into thr at the fast corner
   The whole 100 kb/s wake frame at 100 mV read 10.4% pulse-width
   distortion at ff_70c_1v32 (make pattern), with every high pulse short.
   The threshold took too large a share of the small swing there. hold at
   100 mV is 58 mV at ff against 79 mV at tt, and the quiet lift grew to
   10.3 and 11.5 mV. An operating point with the preamp's inputs buffered
   showed where the growth came from. The lift of the averager alone is
   6.1, 6.6 and 5.5 mV at tt, ss and ff (10 kb/s). The rest is current
   that the preamp pushes into thr, 0.06, 0.01 and 0.28 nA at 10 kb/s, and
   0.26 nA of the 0.36 nA at ff and 100 kb/s comes from MP6 alone. While
   MP5-6 empty the MN3-4 tail, IP3's surplus has nowhere to go, so tail_n2
   and tail_p3 rise to the supply and MP6 keeps the full supply across its
   oxide.

   Two catch devices, PMOS from tail_n2 to vss with their gates on inp and
   inn, now take the surplus once tail_n2 climbs a V_SG above the inputs.
   tail_p3 stays near 0.45 V, and the current into thr at ff fell to 0.03
   and 0.11 nA. The averager's lift branch went from 1/32 to 1/26 of the
   reference, since the old ratio met 7 mV at ss only with the leakage
   added. In a trial on the old extracted core, with the two devices
   written into its netlist, rx100k_100mv at ff_70c_1v32
   went from 7.38% to 3.95% and detector_steady_margin_100k from 5.8 to
   8.3 mV.

NMOS pairs lost their drain voltage at the top
   With the folding cascodes on pcasc the folding nodes sat near VDD - 0.31 V,
   and gm fell 30% at a common mode of 1.1 V (tt, 10 kb/s). The folding
   cascodes now take their gate from a line of the preamp's own, a unit
   source diode over a wide cascode diode.

Folding line current
   With the folding line at a fixed 5 nA the top sources had only 60 mV of
   V_DS at ff in the 100 kb/s range. Scaling it tenfold gave 21% gm deviation
   at ss. One fixed unit plus a three-unit switched section serves both.

Uncascoded switched tail leaked
   The switched section of IN1 has no cascode to cut it off and leaked 7 nA
   into the 20 nA tail at ff, 70 C. A series switch on fast and a pull-up fix
   it.

PMOS pairs too weak
   At (W/L)p = 2.2 (W/L)n the PMOS pairs gave 14% less gm than the NMOS pairs
   at 100 nA, and gm was 10% high at the top and 6% low at the bottom (tt,
   100 kb/s). The PMOS pairs are now 3.3 times the NMOS W/L.

Drain room of the PMOS pairs near ground
   Device sweeps put the PMOS V_SG at 0.34 V (ff) at a common mode of 0.1 V,
   against mirror drains near 0.26 V if the mirror were cascoded from ncasc.
   The summer mirror is self-cascoded on one gate line with a long sink, which
   holds the drains near 0.13 V. This was taken from device sweeps, not from
   a preamp run.

False operating points at ss
   Two points of the ss gm sweep settled on false solutions after gmin
   stepping failed, showing -54% spikes. The gm bench raises itl1 and itl2 to
   1000. The same kind of point appeared next to the Schmitt flip in the
   offset sweep (222 mV in one ss sample), so the offset bench now
   interpolates the first rising crossing.

Schmitt trigger
---------------

Hysteresis four times too large
   The first Schmitt cut had w = 0.3 um, l = 1 um feedback devices against
   input stacks of l = 4 um and 8 um, and gave 552 mV of hysteresis at
   tt_27c_1v20 (schmitt bench). The feedback devices were far stronger than the
   stack they fight. We shortened the input stacks to cut the gate load on the
   preamp's output, and lengthened the feedback devices to l = 3 um. The bench
   now gives 165 mV (tt_27c_1v20), 191 mV (ss_0c_1v08) and 139 mV (ff_70c_1v32),
   inside the planned 100 to 200 mV.

Benches
-------

Gain read double
   The first gm bench divided the output current change by 1 mV where the
   differential step was 2 mV. Fixed in the bench.

Measures printed as figures
   ngspice's meas prints its own name = value lines, which the sign-off tool
   read as figures. The benches send those lines to /dev/null or compute
   crossings themselves.

Figures lost between analyses
   The first chain deck kept the amplitude calibration in ngspice vectors. Each
   new analysis opens a new plot, so the vectors vanished after the first
   reset and the calibration silently did not happen. The deck now carries
   every figure that crosses an analysis in a control variable.

Glitches passed unseen
   The measurement samples each chip at its centre and matches the first
   dout edge of each direction near each expected edge. A short glitch
   between two chip centres therefore changed neither errors nor pwd_pct.
   Unmatched edges were printed as extra_edges, which no row read, and
   every chain run printed 1 there. That edge is the start artifact. dout
   begins high from the forced crest and falls inside the lead chip, and in
   the 100 kb/s runs it is the delayed fall of the last preamble bit, 1.4 us
   into the 5 us lead chip at tt. The measurement now prints ``glitches``,
   the unmatched edges from the first expected edge on, and project rows
   hold it at zero on every chain bench. We count from the first expected
   edge rather than one half-bit before it. With a single lead chip the
   first expected edge ends that chip, so half a bit earlier is the start
   of the window, and the artifact would count on every run.

Frame runs ran out of memory
   make pattern ran six frame runs side by side, and the kernel stopped
   three 10 kb/s runs and later a fourth when the machine's 23 GB ran out.
   A 10 kb/s frame holds 5 GB at 100 mV and more than 7 GB at 0.5 V by its
   end. make pattern now runs two jobs at a time, and the stopped runs were
   made again.

Sign-off run over its time aim again
   The clean-clone run of 6a3d556 took 37.9 minutes and 214 CPU minutes,
   and that of b82bf82 32.9 minutes and 185 CPU minutes, against 28.1
   minutes and 155 CPU minutes for f6555d1. We ran rx10k_100mv and
   rx100k_100mv at tt_27c_1v20 on four trees side by side (signoff sim,
   extracted core, eight runs on eight cores, wall time of each run).

   ======== ============ ============= =================================
   Commit   rx10k_100mv  rx100k_100mv  Change
   ======== ============ ============= =================================
   f6555d1  278 s        154 s
   e419e4a  317 s        164 s         catch devices, hold-off, new core
   d04832c  381 s        168 s         shooting run at 10 kb/s
   b82bf82  402 s        175 s         start-up kick, power-up timer
   ======== ============ ============= =================================

   Every analysis took the same number of time points on all four trees,
   so the smaller hold capacitor added none, against what we expected. The
   added devices and the larger extracted core raise the cost of each
   point. A copy of the b82bf82 rx10k_100mv deck with ngspice's rusage
   after each analysis spent 19 s on the amplitude pre-runs, 58 s on the
   chip pair, 56 s on the shooting run and 224 s on the pattern.

   The wall time had a second cause. The detector fault reran
   model_hold_100mv_10k, whose figure came from the model bench, and at
   tt_27c_1v20 that bench also runs the two transistor chains of
   model_delay. The fault's run took 600 s after 22.5 minutes of rows,
   most of it with one core busy. The fitted rows now read a bench of their
   own, model_fit, which runs the fit alone (model/bench.py --fit, about
   two minutes a corner), and the model bench runs at tt_27c_1v20 only,
   for model_delay. The fault's run fell to 217 s, and the clean-clone run
   of c683e05 took 27.2 minutes and 183 CPU minutes with the same
   figures.

   In that run fewer than eight runs were busy for the last 100 s of the
   rows, while the fit's three runs, whose rows came last, finished. With
   them ahead of the short benches' rows (77a238d) that
   tail fell to 70 s, but the run took 28.3 minutes and 190 CPU minutes,
   because the same benches took 6% more CPU time than in the run before.

The 100 kb/s detector figures carried the 10 kb/s parked level
   The detector bench ran both ranges in one deck, and the 100 kb/s
   calibration started from the parked capacitor level that the 10 kb/s
   crossing run had left in the .ic. The fast bleed follows that capacitor,
   so hold at 100 mV and 100 kb/s read 60.9 mV at tt_27c_1v20 instead of the
   78.9 mV that a fresh start gives, close to the 75.8 mV of the
   rx100k_100mv chain run. The bench is now two decks on one fixture, one a
   range (detector and detector_fast), which also lets a sign-off run start
   them side by side. steady_margin_100mv_100k moved from 8.1 mV to 13.0 mV
   at tt and from 1.4 mV to 5.8 mV at ff_70c_1v32. The other figures kept
   their values.

Sign-off run over its time aim
   A clean-clone CI run took 31.5 minutes on 8 cores and 225 CPU minutes,
   against 30 minutes and about 200. The 10 kb/s carrier runs held a 3 ns
   step limit through their quiet chips as well, and the range_change bench
   ran its 100 kb/s quiet start and its 10 kb/s return in one 625 us run at
   the 100 kb/s step of 1.5 ns, about 14 minutes a corner.

   * The step limit became a bench parameter (maxstep). We ran rx10k_500mv
     at ss_0c_1v08, rx10k_100mv and rx10k_50mv at ff_70c_1v32 with limits
     of 3, 4, 5, 10 and 20 ns (signoff sim, extracted core). Above 3 ns the
     truncation error sets the step while the carrier is on, so 4 and 5 ns
     saved only 2 to 8%, while 20 ns saved 23 to 28% by taking long steps
     in quiet chips. Against 3 ns the pulse width moved by 0.03 point at
     most, the peak by 0.4 mV, the half-bit errors not at all, and the
     thr_drift of the 0.5 V run at ss from 1.35 mV to 0.89 mV (4 ns gave
     the same 0.89 mV). The 10 kb/s benches now take 20 ns, the 100 kb/s
     benches keep 1.5 ns.
   * range_change became two benches. range_quiet_start runs the quiet
     start to the end of its pattern at 1.5 ns and gave the same figures
     (11.754% at ss_0c_1v08). range_return starts at the settled level of
     100 kb/s Manchester data, clears fast 12 us after the crest of a high
     chip and reads two 10 kb/s bits, all at 20 ns.
   * A shorter chip pair in the 10 kb/s calibration, with each chip's last
     level standing for its rest, was tried and dropped. hold moves by a few
     mV through the on chip and decays slowly in the off chip, so
     its mean came out 0.9 mV low at 100 mV and tt (40.76 mV against 41.63).

   The clean-clone run of the change took 21.7 minutes and 158 CPU minutes.
   thr_drift_500mv_10k moved from 3.9 mV to 4.5 mV at ff_70c_1v32 and stays
   open. pwd_500mv_10k at ss_0c_1v08 went from 8.47% to 8.43%.

Start level of the 10 kb/s runs
   thr_drift_500mv_10k read 2.42 mV at tt_27c_1v20, 0.889 mV at ss_0c_1v08
   and 4.50 mV at ff_70c_1v32 against 2 mV. The 10 kb/s runs started at the
   settled level plus a ripple that the calibration estimates linearly from
   three odd harmonics of a square wave, and at 0.5 V peak the fast bleed
   and the preamp's switched input make the real ripple differ from it. The
   100 kb/s runs carry a preamble and keep their start.

   We judged each attempt on the first 150 us of the rx10k_500mv run, which
   holds both drift points, in a deck outside CI built from the bench's own
   netlist (core extracted). Started at the calibrated crest and 1 mV and
   3 mV above it, the drift was linear in the start to within 0.05 mV and
   reached zero 2.9 mV above the crest at tt, 1.4 mV at ss and 3.8 mV at ff.
   The averager's time constant comes from one AC point at a
   five-hundredth of the bit rate with hold forced to its mean, 4.02, 5.86
   and 2.45 bits. At the first harmonic the phase of thr lies beyond 90
   degrees, so the calibration's own AC points give no time constant.

   - Attempt 1, a shooting step across the first bit. One run of the lead
     chip and the first bit read thr and park at 100 us, the same point of
     the bit as the start, and the start moved to the fixed point that the
     contraction per bit gives. That point came out 12.4 mV below the crest
     at tt, and the drift from it read 13.1 mV. thr falls 26.6 mV in the
     lead chip but 23.3 mV in the next quiet chip. hold is released from
     halfway between its mean and its carrier level and reads 0.28 V after
     1 us, against 0.50 V one bit later, and the strings start with a
     linear charge. A start level of thr alone cannot make the first bit
     periodic.
   - Attempt 2, the crest from the calibration's chip pair. The pair, a high
     and a quiet chip from the settled level, already runs for hold's mean.
     Its trough extrapolated with the same contraction, plus the rise of its
     high chip, gave 282.0 mV at tt, 1.8 mV below the ripple estimate, and a
     drift of 4.00 mV. The pair starts with hold at its quiet level and with
     the same start charge in the strings.
   - Attempt 3, a shooting step read at the ends of the quiet chips. The
     same run reads thr and park at drift_from and drift_to. The start moves
     by that change divided by the decay from the start to drift_from and by
     the part of the error lost over the bit, both from the AC time
     constant. The drift answers the start 7 to 13% more strongly than that
     time constant gives, so about a tenth of the error stays. chain.sp now
     does this for Manchester data at 10 kb/s. A dry run of the fixture,
     with its analyses and parameter changes replaced by echo, printed the
     same lines before and after for every other bench that includes it.

   We ran both benches at the three corners before and after attempt 3
   (``signoff sim signoff/uluwa.toml rx10k_500mv --corner tt_27c_1v20 --out
   build/scratch/...``, the same for the other runs, core extracted):

   .. list-table::
      :header-rows: 1

      * - Bench
        - Corner
        - thr_drift_mv before
        - thr_drift_mv after
        - pwd_pct before
        - pwd_pct after
        - Errors before and after
      * - rx10k_500mv
        - tt_27c_1v20
        - 2.42
        - -0.188
        - 4.523
        - 4.439
        - 0
      * - rx10k_500mv
        - ss_0c_1v08
        - 0.889
        - -0.109
        - 8.433
        - 8.355
        - 0
      * - rx10k_500mv
        - ff_70c_1v32
        - 4.50
        - -0.319
        - 1.744
        - 1.693
        - 0
      * - rx10k_100mv
        - tt_27c_1v20
        - 0.337
        - -0.002
        - 1.352
        - 1.278
        - 0
      * - rx10k_100mv
        - ss_0c_1v08
        - 0.201
        - -0.001
        - 1.250
        - 1.191
        - 0
      * - rx10k_100mv
        - ff_70c_1v32
        - 0.475
        - -0.024
        - 2.772
        - 2.918
        - 0

   rx10k_50mv, which includes the same fixture, went from 0.100 mV to
   -0.002 mV at tt and from 0.226 mV to -0.004 mV at ff, with the same
   errors (0 at tt, the 3 half-bits of the stretch row at ff). The stretch
   row pwd_500mv_10k_margin stays missed at ss_0c_1v08.

   The shooting run took 46 to 57 s of analysis time at 0.5 V in the outside
   deck. Whole runs took 24 to 48 s more CPU time than before (8 to 16%) at
   0.5 V, 19 to 34 s (6 to 12%) at 100 mV and 44 to 50 s (17 to 20%) at
   50 mV, on a machine shared with other runs.

Layout
------

Hand-drawn taps were not substrate ties
   The first taps lacked the kit's substrate-tie layer, so Magic found the
   substrate and the well untied. The core now uses the kit's ptap1 and
   ntap1 PCells.

Abutting tap PCells broke the contact rules
   Tap PCells placed edge to edge gave Cnt.b and M1.b errors. Each PCell
   now stops 0.4 um short, and plain diffusion and Metal1 fill the gap.

Ports not attached
   Short spines left the port labels off the drawn Metal4 and broke M4.d
   and Pin.f. Every spine is now at least 1.2 um long.

Long tails outran the tie distance
   The 80 um tail channels need tie columns every 34 um for LU.b, and the
   wider wiring channels later left the short NMOS tier 22.3 um from a tie.
   The tie columns now cross both NMOS tiers, and the margin script reads
   3.7 um of margin.

Wiring slowed the preamp
   The first layout had tracks 0.6 um apart, the summer groups at the far
   ends of their rows and port stubs run to the top edge. out carried
   104 fF and top_left 216 fF, and rx100k_500mv at tt gave 12.9% against
   6.2% on the schematic. Tracks are now 0.2 um wide on a 1 um pitch, the
   summer and mirror groups sit next to the routing spines, and static nets
   lie between signal tracks. out fell to 15 fF and top_left to 54 fF.
   Supply shield tracks gave no gain for 9% more area and were dropped.

Split stealing pairs cost gm flatness
   For a common centroid the stealing pairs and the mirror sinks are drawn
   as two half-width units each. The narrower fingers shift the threshold,
   and a schematic run with only those pairs split moved gm_dev_100k at ss
   from 9.19% to 10.96%, nearly all of the change after extraction.

Finger-by-finger extraction was too slow for the chain
   The extracted core holds about 740 devices against some 60 in the
   schematic, and a 100 kb/s chain run took 1526 CPU seconds against
   193 s. make layout now merges equal parallel fingers into one device
   with ng, drops shorted dummies and keeps every wiring capacitor
   (layout/merge_fingers.py), and the main configuration simulates that
   netlist. On the same deck it took 211 s, and pulse-width distortion
   moved from 8.90% to 8.69%. The core's own configuration still simulates
   the finger-by-finger netlist.

Extracted chain missed pulse width at ss
   With the core first extracted, the whole chain at ss_0c_1v08 gave 11.1%
   (pwd_100mv_100k), 10.4% (pwd_500mv_10k) and 10.8% (pwd_500mv_100k)
   against 10%, where the schematic gave 2.7%, 9.3% and 8.0%. No half-bit
   was lost. We made three attempts, each judged on the same preamp run
   first: the bias, preamp and Schmitt alone at ss_0c_1v08, driven by the
   sig and thr waveforms that the rx100k_100mv chain run recorded (a deck
   outside CI, not kept). It gave a rise delay of 0.49 us and a fall delay
   of 0.72 us on the schematic, and 0.62 us and 1.22 us extracted.

   - Attempt 1, the first drawn core. Removing wiring capacitors from the
     extracted netlist one group at a time showed where the fall delay
     came from. Without any wiring capacitor the fall took 0.71 us. Without
     those on the two 9-unit top-source drain nets alone it took 0.89 us,
     and without those on top_left and top_right 1.05 us. Moving every
     signal-to-signal capacitor to the supply, as ideal shield tracks
     would, still left 1.12 us.
   - Attempt 2, stub order. Each channel now puts the sensitive nets with
     the most Metal2 stubs nearest the units. The 9-unit drain nets went
     from 100 fF to 63 fF and 81 fF, and the fall from 1.22 us to 1.16 us.
     Spacing their tracks 3 um apart instead raised them to 140 fF, because
     the longer stubs cost more than the tracks saved, and broke LU.a.
   - Attempt 3, an output clamp. The cause was the swing, not the wiring.
     out rose to the supply, the fold device went into triode, and top_right
     and its 9-unit drains followed it up. Each fall first had to pull that
     charge back with the small signal current. A PMOS from out to vss on
     the fold gate line now takes the folding current once out comes within
     about 0.1 V of the supply. A clamp as wide as the fold device cut the
     fall to 0.42 us but made the falls faster than the rises, and 100 mV
     pulses at 100 kb/s came out 11.6% short at ff_70c_1v32. At w = 0.3 um
     and l = 5 um out stops near 0.95 V at ss and 1.25 V at ff, and the
     rise and fall delays are within 0.1 us of each other at both corners.

   With the clamp and the core extracted, signoff sim gave pwd_100mv_100k
   1.5%, 2.5% and 7.4%, pwd_500mv_100k 7.2%, 6.1% and 5.4% (ss, tt, ff),
   and pwd_500mv_10k 8.4% at ss. The sign-off run gives the figures of
   every corner (README).

Drawn leaves
------------

The detector, the bias block and the Schmitt trigger are drawn by short
scripts (layout/detector.py, layout/bias.py, layout/schmitt.py) that read
their devices and nets from ip/ and share layout/leaf.py for PCell
placement, gate bars, via stacks, ties and ports. Each leaf has its own
configuration of kind analog with DRC, LVS, one row on the leaf and the
kick rows below. ``make layout`` draws every leaf, extracts it with its own
configuration and merges its fingers, and signoff/uluwa.toml lists the
merged netlists, so every chain and block bench simulates the four drawn
leaves extracted. The averager is still a schematic.

* Bias. The 22 NMOS units of 80 um and two dummies stand in one column at
  a 1.4 um pitch, each device with its centroid at the centre. The PMOS
  units are twelve copies of the master's unit (w = 0.5 um, l = 5 um) at a
  6.5 um pitch, one orientation, source on the left, a dummy at each end.
  The range inverter stands at the left edge. 103.4 um by 57.6 um.
* Schmitt trigger. Each feedback device sits beside its input stack, and
  fast runs on a spine at the right edge. in carries 4.9 fF of wiring and
  mid 11.4 fF. 87.9 um by 31.9 um.
* Detector. The replica sources and their 9-unit sections are copies of
  the bias master's PMOS unit at its pitch and orientation, between two
  dummies. Each replica stands beside its device with the same finger
  geometry. The bleed units stand one a row, drains at the spine end.

Leaf rows, each from the leaf's own configuration at the three corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_27c_1v20
     - ss_0c_1v08
     - ff_70c_1v32
   * - bias_leaf_unit_current (NMOS and PMOS unit, both ranges)
     - 4 to 6 nA
     - 4.98, 5.15 nA
     - 4.99, 5.10 nA
     - 4.97, 5.22 nA
   * - schmitt_leaf_hysteresis (1.08 V, 1.32 V)
     - 100 to 200 mV
     - 151, 164 mV
     - 185, 194 mV
     - 116, 131 mV

The leaf configurations simulate signoff's own extraction, finger by
finger. With a merged netlist named in a leaf's configuration, ``signoff
extract`` copied that file back instead of running Magic, and on a clean
tree it stopped because the file did not exist yet.

Drawn detector lost steady margin
   With the first drawn detector the detector benches at ff_70c_1v32 gave
   detector_chold_100k 2.23 pF against 2.0, and the steady margins 6.72 mV
   (10 kb/s) and 7.01 mV (100 kb/s) against 7 mV. A copy of the extraction
   without the wiring capacitors gave 1.97 pF and 7.48 mV at 100 kb/s, so
   the wiring alone did it. hold carried 97 fF, from tracks along the
   80 um bleed rows, and bleedmid, which joins hold at 100 kb/s, 172 fF.
   Without the capacitors of x and seriesgate, hold at 100 mV and 100 kb/s
   rose from 59.0 mV to 62.7 mV.

   * Attempt 1, the bleed units one a row with their drains joined by a
     short strap. hold fell to 18.9 fF and bleedmid to 3.7 fF, and
     detector_chold_100k to 1.994 pF. hold at 100 mV and 100 kb/s fell
     1.6 mV with the smaller node, and the margins read 6.67 mV and
     6.58 mV.
   * Attempt 2, the series gate coupler from 0.49 pF to 1.0 pF. The gate's
     12 fF to nets other than x then takes a smaller share of X's swing.
     The margins read 6.96 mV and 6.96 mV.
   * Attempt 3, the coupler at 1.5 pF (32 um square). The margins read
     7.03 mV and 7.06 mV, detector_chold_100k 1.995 pF, and hold at
     525 mV 688 mV at ff.

   The leaf's layout and the coupler are in the tree of f543c13. seriesgate
   still carries 12 fF to nets other than x, most of it the gate bar over
   the 20 fingers of M2, the track to its replica source and a short spine,
   and x 44 fF, of which 28 fF goes to vss.

The 50 mV 100 kb/s run ended before its last chip was read
   With the drawn leaves and the 1.5 pF coupler, the clean-clone run of
   e55fe84 could not measure rx100k_50mv at ff_70c_1v32. The decision delay
   there had grown to 2.7 us, and the last chip centre, moved by that
   delay, fell at 130.2 us while the run stopped at 130 us. The
   measurement stopped with an error, so the stretch rows of that bench
   had no value. The run now stops at 135 us. At ff it reads one lost
   half-bit again, as before the leaves were drawn (``signoff sim
   signoff/uluwa.toml rx100k_50mv --corner ff_70c_1v32``).

Kick from the range lines
   Each leaf's configuration runs layout/kick.py on its extraction. For
   every sensitive net it takes the wiring capacitance to fast and to
   fast_b, and prints C_coupling VDD / C_node at 1.32 V, where C_node is
   the net's wiring and MIM plates. Gate capacitance is left out, so the
   figure is an upper bound. The rows allow 0.24 mV. Only the switches'
   own terminals couple, the bleed switch's drain to hold and the PMOS
   switches' drains to clampgate and seriesgate.

Drawn core symmetry
-------------------

In the Magic extraction of the first drawn core every matched group was
common-centroid, but the wiring and the dummies had five faults, L1 to L5
below. We mended them in layout/preamp.py as follows.

- Summer sides (L1). Both top-source tiers put the left nets nearer the
  units, so top_right_mid_sw carried 84.1 fF against 62.9 fF. About half
  the channels that hold a matched pair now rank it the other way round
  (above the second top-source tier, the NMOS pairs and the PMOS pairs),
  and the two nets of each pair have neighbouring spines.
- Output clamp (L2). The clamp sat at the far end of the PMOS tail tier, and
  out ran 147 um along it under the pbias and vdd stubs. It now stands
  before the fold devices in their tier. It is drawn with out on its drain
  side, so it shares the fold devices' out track, and LVS matches it with
  source and drain exchanged.
- Shield spines (L3). Every static spine (supplies, bias lines, fast and
  fast_b) now runs the whole height of the core. Each sensitive spine has a
  vss or vdd spine on either side, so inp and inn lie between supplies. The
  range lines lie outermost, and their tracks run where no input spine
  reaches (below the NMOS pairs' input tracks, and above the PMOS short
  tier, whose switches now take their gate from above). The NMOS pairs come
  first in their tier, so no mirror or fast stub crosses an input track.
  A static track lies between each sensitive track and any other track. A
  track that only shields starts at the supply spine nearest before the
  tracks it separates.
- Dummies (L4). A dummy now copies the unit beside it. Between two units of
  different shape it is doubled, one copy of each. The input pairs, both
  stealing pairs, the mirror cascodes and the sinks now see dummies of
  their own shape at both ends.
- Mirror coupling (L5). The mirror spine has supply spines on both sides,
  and both bottom spines lie on one side of it. Most of the coupling was not
  in the spines, though (see below).

The core grew from 220.0 um by 252.3 um (55,510 um2) to 244.1 um by 274.8 um
(67,068 um2), because of the shield tracks and spines. The rule script reads
3.50 um of LU.b margin (3.66 before) and 0.46 um on the wide-metal spacing
(0.86 before). The two catch devices of the preamp notes came in after
these figures were taken. They stand beside the PMOS stealing pair, the
core is 244.1 um by 275.8 um (67,312 um2), and the symmetry bench then read 0.67%, 0.60% and
1.54% for the three pairs and 0.027, 0.000 and 0.001 fF into inn.

Figures
   The symmetry bench (layout/symmetry.py) sums the capacitors of the Magic
   extraction of the GDS, the netlist that signoff/uluwa_preamp.toml
   simulates. The figures below are from ``signoff run
   signoff/uluwa_preamp.toml --only spec``, on the first drawn core and on
   the mended one. Net totals and pair couplings came from the same
   extraction (build/extracted/uluwa_preamp.spice after ``make layout``).

.. list-table:: Wiring capacitance, drawn core extracted
   :header-rows: 1

   * - Figure
     - Limit
     - Before
     - After
   * - top_mismatch_pct (top_left, top_right)
     - 5%
     - 1.52
     - 0.67
   * - top_sw_mismatch_pct (top_left_mid_sw, top_right_mid_sw)
     - 5%
     - 28.9
     - 0.63
   * - bottom_mismatch_pct (bottom_left, bottom_right)
     - 5%
     - 1.95
     - 1.32
   * - out_to_inn_ff
     - 0.2 fF
     - 0.746
     - 0.027
   * - fast_to_inn_ff
     - 0.2 fF
     - 2.59
     - 0.000
   * - fast_b_to_inn_ff
     - 0.2 fF
     - 2.67
     - 0.001
   * - out_to_inp_ff
     - none
     - 0.034
     - 0.028
   * - fast_to_inp_ff
     - none
     - 0.002
     - 0.000
   * - fast_b_to_inp_ff
     - none
     - 0.077
     - 0.049

.. list-table:: Net totals and couplings in fF, drawn core extracted
   :header-rows: 1

   * - Net or pair
     - Before
     - After
   * - top_left, top_right
     - 62.6, 63.5
     - 66.1, 65.7
   * - top_left_mid_sw, top_right_mid_sw
     - 62.9, 84.1
     - 67.9, 68.3
   * - bottom_left, bottom_right
     - 37.3, 38.1
     - 33.4, 33.9
   * - mirror
     - 83.9
     - 71.1
   * - out
     - 34.0
     - 26.3
   * - inp, inn
     - 40.8, 46.6
     - 47.6, 52.0
   * - each 100 kb/s summer side, to all but the other side
     - 78.6, 98.3
     - 117.9, 117.9
   * - from one 100 kb/s summer side to the other
     - 46.1
     - 14.7
   * - out to vdd, out to pbias
     - 13.0, 5.3
     - 7.2, 0.0
   * - mirror to bottom_left, to bottom_right
     - 13.9, 22.0
     - 1.25, 1.41

The cross coupling between the summer sides has mostly become capacitance to
the supplies. Each side now carries more to ground but less between the
sides. The gm bench is a DC sweep, which the wiring capacitance does not
reach, and its figures moved by under 0.01 point. Extracted, signoff sim gm gave gm_dev_10k_pct and
gm_dev_100k_pct of 7.82% and 6.05% (tt_27c_1v20), 8.77% and 11.08%
(ss_0c_1v08) and 11.76% and 8.59% (ff_70c_1v32), the same as on the first
core. We have not yet run the chain benches of signoff/uluwa.toml on the
mended core, so their delays and pulse widths are still those of the
first one.

Shield tracks stopped at the edge of the core
   The first shield tracks started at the supply spines next to the core,
   so along the spines they shielded nothing. fast_b put 0.45 fF into inp
   that way. Each shield track now starts at the supply spine nearest before
   the two tracks it separates.

Sink stubs coupled the mirror to the sink drains
   With shielded spines, mirror still coupled 16.7 fF to bottom_right and
   13.6 fF to bottom_left. The sinks (l = 40 um) stood at the bottom of the
   80 um tail tier, so their gate and drain stubs ran 40 um side by side to
   the channel above. In the ABBA row four drain stubs lie beside a gate
   stub on the right side and three on the left. A unit shorter than its
   tier whose source is a supply now sits at the top of the tier, so its
   long stub is the supply's. The couplings fell to 1.41 fF and 1.25 fF.

Full-height shields added capacitance
   At a 1 um spine pitch the shields raised top_left and top_right to
   69.7 fF and 68.9 fF. The sensitive spines and their shields now sit on a
   1.5 um pitch (65.2 fF and 64.8 fF). A 2 um pitch gave 63.6 fF and 63.7 fF,
   but the longer tracks left 2.5% between the bottom nets and between the
   top-source drain nets, so we kept 1.5 um. Dropping the shield between a
   sensitive and an ordinary track saved 8 um of height, but put
   ip1_mid_sw beside top_right along the whole first top-source tier, and
   top_mismatch_pct rose to 5.05%. We kept those shields.

The left net of each pair came out heavier
   With the left net of each pair on the outer spine, top_left carried
   2.6 fF more than top_right and bottom_left 1.4 fF more than bottom_right.
   Part of it is the outer spine's longer tracks, which cross two more
   spines. The right nets now lie outside, and every pair is within 1.4%.

The deeper channels broke LU.a
   With the shield tracks, the kit's DRC found 65 LU.a errors in the PMOS
   short tier. The ring below it and the strip above lay about 40 um apart,
   so the middle of the pairs was just over 20 um from an n-well tie.
   Narrower gaps beside the ties (0.5 um instead of 0.8 um, kept since)
   passed, with under 0.1 um to spare. Tie columns, as in the NMOS tiers,
   would cut a matched group. A tie strip now runs above the tier's units,
   which their stubs cross on Metal2, and DRC and LVS pass. A KLayout
   measure outside the project's scripts puts the largest distance from
   P+ active in the n-well to a tie at 10.9 um now. The clamp was also tried at
   the start of that tier instead of beside the fold devices. out then
   carried 30.5 fF against 27.5 fF, so the clamp stayed in the fold
   devices' tier.

Crossings and mismatch
----------------------

The main corners move process, supply, temperature and passives together.
We also ran each block's shortest bench once at the crossings that the
specified ranges allow, outside CI. They are extra corners in a
configuration of their own, which includes the main configuration, so
every row of that configuration is judged there as well. Each figure below
came from

::

   signoff sim signoff/crossings/uluwa_crossings.toml BENCH --corner NAME --samples 0 --out FOLDER

with ``--schematic`` added where the table says so.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rhigh, cmim, HBT
   * - ss_0c_1v08 (main set)
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ss_0c_1v32
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ff_70c_1v08
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ss_0c_1v08_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ss_70c_1v08_bcs
     - ss
     - 1.08 V
     - 70 C
     - bcs
   * - ff_70c_1v32_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs
   * - sf_27c_1v20
     - sf
     - 1.2 V
     - 27 C
     - typical
   * - fs_27c_1v20
     - fs
     - 1.2 V
     - 27 C
     - typical


The schmitt row was rerun after the feedback devices went from l = 3 um to
3.25 um (see below). The schmitt, gm and offset runs were made first. The gm and offset runs
simulated the drawn preamp core extracted (capacitance only) with the other
blocks as schematics, since the main configuration now gives the core its
layout. The schmitt bench holds no preamp. Figures are the schematic's
otherwise. ss_0c_1v08_bcs gives the same figures as ss_0c_1v08 on these
three benches, because none of them holds a resistor or capacitor of the
kit.

.. list-table:: Block benches, drawn core extracted in gm and offset
   :header-rows: 1

   * - Figure
     - ss_0c_1v08
     - ss_0c_1v32
     - ff_70c_1v08
     - ss_0c_1v08_bcs
     - ss_70c_1v08_bcs
     - ff_70c_1v32_wcs
     - sf_27c_1v20
     - fs_27c_1v20
   * - schmitt hyst_mv
     - 184
     - 192
     - 114
     - 184
     - 153
     - 129
     - 152
     - 160
   * - gm gm_dev_10k_pct
     - 8.77
     - 9.35
     - 11.7
     - 8.77
     - 6.85
     - 11.8
     - 8.5
     - 7.57
   * - gm gm_dev_100k_pct
     - 11.1
     - 11.2
     - 8.46
     - 11.1
     - 8.34
     - 8.59
     - 7.33
     - 7.28
   * - offset vos_10k_low_mv
     - 0.856
     - 1.23
     - 1.19
     - 0.856
     - 0.933
     - 1.43
     - 1.02
     - 0.98
   * - offset vos_10k_mid_mv
     - 0.836
     - 1.16
     - 1.11
     - 0.836
     - 0.965
     - 1.24
     - 0.999
     - 0.93
   * - offset vos_10k_high_mv
     - 0.792
     - 1.04
     - 1.14
     - 0.792
     - 0.937
     - 1.18
     - 0.865
     - 0.938
   * - offset vos_10k_quiet_mv
     - 0.871
     - 1.26
     - 1.14
     - 0.871
     - 0.982
     - 1.38
     - 1.07
     - 1
   * - offset vos_100k_low_mv
     - -0.25
     - 0.0641
     - -0.333
     - -0.25
     - -0.404
     - -0.0304
     - -0.0832
     - -0.0461
   * - offset vos_100k_mid_mv
     - -0.0773
     - 0.188
     - -0.14
     - -0.0773
     - -0.16
     - 0.0815
     - 0.0721
     - 0.0941
   * - offset vos_100k_high_mv
     - 0.098
     - 0.304
     - 0.12
     - 0.098
     - 0.0888
     - 0.298
     - 0.227
     - 0.275
   * - offset vos_100k_quiet_mv
     - -0.254
     - 0.0647
     - -0.759
     - -0.254
     - -0.72
     - 0.922
     - -0.0927
     - -0.0591


The detector, idle and 100 kb/s chain benches ran last, on the tree as it
stood after the latest detector and averager changes in the working copy,
with ``--schematic``, so every block including the preamp is a schematic
there. With the drawn core extracted finger by finger, one 100 kb/s chain
run took about 23 minutes instead of 3 to 4. The main configuration now
simulates a netlist whose parallel fingers are merged, which runs near the
schematic's time. The detector bench took 12 and 11 minutes at
the two slow, cold corners, and we did not run it at the other six.

.. list-table:: Detector, idle and 100 kb/s chain, schematic
   :header-rows: 1

   * - Figure
     - ss_0c_1v08
     - ss_0c_1v32
     - ff_70c_1v08
     - ss_0c_1v08_bcs
     - ss_70c_1v08_bcs
     - ff_70c_1v32_wcs
     - sf_27c_1v20
     - fs_27c_1v20
   * - rx100k_100mv errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rx100k_100mv pwd_pct
     - 1.92
     - 1.78
     - 2.36
     - 4.75
     - 3.98
     - 14.1
     - 3.8
     - 1.35
   * - rx100k_500mv errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rx100k_500mv pwd_pct
     - 7.99
     - 7.29
     - 4.06
     - 6.73
     - 5.16
     - 4.16
     - 5.33
     - 6.17
   * - idle idd_10k_ua
     - 0.227
     - 0.23
     - 0.271
     - 0.23
     - 0.235
     - 0.252
     - 0.226
     - 0.223
   * - idle idd_100k_ua
     - 1.76
     - 1.78
     - 2.54
     - 1.76
     - 1.92
     - 2.1
     - 1.78
     - 1.86
   * - idle thr_hold_10k_mv
     - 7.1
     - 7.71
     - 8.02
     - 5.82
     - 6.1
     - 15.9
     - 9.1
     - 7.19
   * - idle thr_hold_100k_mv
     - 7.46
     - 8.12
     - 9.64
     - 6.05
     - 6.29
     - 18
     - 10
     - 7.6
   * - idle dout_fast_raised_mv
     - 1.08e+03
     - 1.32e+03
     - 1.08e+03
     - 1.08e+03
     - 1.08e+03
     - 1.32e+03
     - 1.2e+03
     - 1.2e+03
   * - idle dout_fast_cleared_mv
     - < 0.001
     - < 0.001
     - 0.00762
     - < 0.001
     - < 0.001
     - 0.00485
     - 0.00106
     - < 0.001
   * - idle ncasc_settle_raised_us
     - 55.5
     - 54.8
     - 59.8
     - 55.2
     - 67.6
     - 60.2
     - 59.2
     - 57
   * - idle ncasc_settle_cleared_us
     - 64.1
     - 64.7
     - 69
     - 64.8
     - 78.1
     - 69.6
     - 68.7
     - 67
   * - idle dout_power_up_10k_mv
     - 1.08e+03
     - 1.32e+03
     - 0.00452
     - aborted
     - 1.08e+03
     - 0.00442
     - 1.2e+03
     - 1.2e+03
   * - idle dout_power_up_100k_mv
     - 1.08e+03
     - 1.32e+03
     - 0.00452
     - 1.08e+03
     - 1.08e+03
     - 0.00441
     - < 0.001
     - < 0.001
   * - detector chold_10k_pf
     - 1.58
     - 1.58
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - detector chold_100k_pf
     - 2.5
     - 2.5
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - detector tau_10k_bits
     - 5.84
     - 5.83
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - detector tau_100k_bits
     - 5.56
     - 5.52
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - detector hold_100mv_mv
     - 88.3
     - 88.5
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - detector skew_100mv_100k_us
     - 0.0353
     - 0.0746
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - detector skew_525mv_100k_us
     - -0.384
     - -0.289
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run


After the output clamp went in, we ran both 100 kb/s chain benches again at
the seven crossings, with the drawn core extracted and the final lift
(``signoff sim signoff/crossings/uluwa_crossings.toml rx100k_100mv
rx100k_500mv --corner NAME --samples 0``).

.. list-table:: 100 kb/s chain, drawn core extracted, output clamp
   :header-rows: 1

   * - Corner
     - errors
     - pwd_pct at 100 mV
     - pwd_pct at 0.5 V
     - lift_mv
   * - ss_0c_1v32
     - 0
     - 2.59
     - 6.49
     - 8.02
   * - ff_70c_1v08
     - 0
     - 3.51
     - 5.68
     - 8.95
   * - ss_0c_1v08_bcs
     - 0
     - 1.86
     - 5.82
     - 6.02
   * - ss_70c_1v08_bcs
     - 0
     - 5.06
     - 5.42
     - 6.25
   * - ff_70c_1v32_wcs
     - 0
     - **12.7**
     - 5.46
     - 16.4
   * - sf_27c_1v20
     - 0
     - 4.25
     - 5.49
     - 9.60
   * - fs_27c_1v20
     - 0
     - 1.13
     - 6.73
     - 7.43

No half-bit was lost at any crossing. The one miss is the 100 mV case at
ff_70c_1v32_wcs, where the lift is 16.4 mV and the raised threshold cuts
the 100 mV pulses short, the same cause as the schematic's 14.1% below.

With the catch devices, the 1/26 lift, the 0.21 pF hold capacitor and
the symmetric core, we ran both 100 kb/s chain benches at the seven
crossings again (same command). Every run printed zero glitches.

.. list-table:: 100 kb/s chain, symmetric drawn core extracted, catch devices
   :header-rows: 1

   * - Corner
     - errors
     - pwd_pct at 100 mV
     - pwd_pct at 0.5 V
     - lift_mv
   * - ss_0c_1v32
     - 0
     - 4.61
     - 4.55
     - 8.88
   * - ff_70c_1v08
     - 0
     - 2.02
     - 4.87
     - 8.49
   * - ss_0c_1v08_bcs
     - 0
     - 3.01
     - 4.28
     - 7.22
   * - ss_70c_1v08_bcs
     - 0
     - 1.61
     - 4.52
     - 7.50
   * - ff_70c_1v32_wcs
     - 0
     - 8.08
     - 4.47
     - 11.2
   * - sf_27c_1v20
     - 0
     - 5.16
     - 4.12
     - 8.99
   * - fs_27c_1v20
     - 0
     - 3.44
     - 5.12
     - 8.12

The lift now stays between 7.2 and 11.2 mV, and the 100 mV case at
ff_70c_1v32_wcs reads 8.08% against 12.7% before. Only the 8% stretch row
pwd_100mv_100k_margin misses there. The list below is from the earlier
runs.

Rows missed at the crossings:

- schmitt_hysteresis: 202 mV at ss_0c_1v32 against at most 200 mV, with
  feedback devices of l = 3 um. The hysteresis grows with the supply, and
  at ss it was 191 mV already at 1.08 V. The feedback devices are now
  3.25 um long, which gives 114 mV (ff_70c_1v08) to 192 mV (ss_0c_1v32)
  over every corner and crossing, and the row now runs at both supply
  ends at each main corner.
- pwd_100mv_100k (a row of the specification): 14.1% of a half-bit at
  ff_70c_1v32_wcs against at most 10%, with no half-bit lost. The quiet
  lift there is 18.0 mV, because the lift current is fast and hot while
  rhigh is at wcs, and the raised threshold makes the 100 mV pulses short.
- quiet_lift_10k and quiet_lift_100k: 6.1 mV and 6.3 mV at
  ss_70c_1v08_bcs, and 5.8 mV and 6.1 mV at ss_0c_1v08_bcs (read from the
  log of a voided run), against at least 7 mV. These runs were made with
  the lift at 1/24 of its reference branch, before the final 1/32. This is
  the opposite case,
  a slow lift current into bcs rhigh. Both cases show that the lift still
  follows the product of the PMOS corner and the resistor corner, which
  the main corners never cross.
- quiet_dout_toggle_raised: dout reaches the supply after fast is raised,
  at every crossing and at the main corners (see below).
- power_up_dout_10k: the supply (1080 to 1320 mV) at ss_0c_1v08,
  ss_0c_1v32, ss_70c_1v08_bcs, sf_27c_1v20 and fs_27c_1v20. It held at
  ff_70c_1v08 and ff_70c_1v32_wcs, and at ss_0c_1v08_bcs the run stopped
  (see below).
- power_up_dout_100k: the supply at ss_0c_1v08, ss_0c_1v32,
  ss_0c_1v08_bcs and ss_70c_1v08_bcs.
- detector_chold_10k, detector_chold_100k and averager_tau_10k at
  ss_0c_1v08 and ss_0c_1v32: 1.58 pF and 2.50 pF against 1.5 pF and
  2.0 pF, and 5.84 bits against at most 5.8 bits. The wcs passives of
  both corners are the same as in the main set, so these are no crossing
  effects.
- The stretch rows of gm (8%) are missed at every crossing but
  fs_27c_1v20 in at least one range, with a worst of 11.8% at
  ff_70c_1v32_wcs (10 kb/s). The gm rows themselves (15%) hold everywhere.

Every other row that these benches print held at every crossing. Both
100 kb/s runs had zero errors everywhere.

Quiet behaviour after range changes and at power-up
   The idle bench now flips fast in quiet in both directions and powers the
   macro up from 0 V, every node and the averager capacitors included, with
   a 10 us supply ramp and fast already at its level. On the schematic at
   tt_27c_1v20 the bias lines no longer starve when fast is raised. nbias
   moves by about 13 mV and ncasc by about 28 mV, and the lines settle
   within 5 mV of their final level after 17 us (nbias), 59 us (ncasc),
   21 us (pbias) and 24 us (pcasc). Clearing fast gives 18, 68, 26 and
   33 us. Clearing fast leaves dout low everywhere, and the 30-sample quiet
   rows hold (see below). The rows on raising fast and on power-up do not
   hold, and stay open.

dout pulses high when fast is raised
   For about 0.9 us after fast is raised in quiet, dout goes to the supply
   (idle bench, dout_fast_raised_mv = 1200 at tt_27c_1v20 on the schematic,
   and the supply at every crossing). While fast passes mid-supply the
   preamp's switched sections turn on and kick both inputs up by about
   20 mV. sig leads thr by about 2 mV for 10 ns, after which thr is above
   sig again, yet the preamp output keeps rising to the supply and needs
   about 1 us to come back. The summer is out of balance while its sections
   switch. A 10 us edge on fast gave the same pulse, so a slower pin edge is
   no fix. The cure lies in the preamp's switching order, or in holding
   dout low for a few microseconds after a range change.

dout pulses high at power-up
   On the schematic at tt_27c_1v20, dout goes high for about 22 us at
   10 kb/s, about 100 us after the supply ramp. At 50 nA the reference
   takes about 100 us to charge the gates on nbias, ncasc stays near vss
   until then, and the preamp output flips while its cascode line comes
   up. At 100 kb/s the ten times larger sections start the lines in time
   at tt. On the present tree the row is missed at the crossings listed
   below. With the drawn core extracted (tt_27c_1v20), dout powers up high
   and stays at the supply until 3 us after the ramp in the 100 kb/s range,
   because the preamp output sits near 0.52 V, inside the Schmitt trigger's
   hysteresis, while the bias starts. During the ramp itself, on the
   schematic, dout reaches 80 to 230 mV while the supply is below about
   0.4 V and no gate has a defined output. That figure is printed
   (dout_ramp_10k_mv, dout_ramp_100k_mv) and gates nothing.

Power-up transient stopped at ss_0c_1v08_bcs
   The 10 kb/s power-up run of the idle bench stopped at 111 us with a
   timestep too small on iref, at the moment when the bias lines come up,
   and the sign-off tool voided the whole idle run at that crossing. The
   figures in the table for that corner are read from its log, and the
   10 kb/s power-up figure is missing.
   On the present tree the run completes at that crossing, and with the
   power-up timer both power-up rows hold there (see Power-up with the
   averager empty).

Mismatch
   The offset bench now holds one bias, preamp and Schmitt load, and an
   alterparam on fast selects the range, so each mismatch sample is one die
   in both ranges. Without mismatch it gives the figures of the former
   two-copy bench to within 1 uV (tt_27c_1v20, schematic). Its
   30-sample run at tt_27c_1v20 with the preamp as a schematic held every
   offset row, and took 14.6 CPU minutes.

   With the drawn core extracted finger by finger, one sample took about
   4.5 CPU minutes instead of 0.55. A 10-sample run on that netlist gave a
   wider spread at 10 kb/s (sigma near 2.8 mV against 1.9 mV on the
   schematic), and offset_quiet_10k reached -8.3 to 8.9 mV at three sigma.
   On the merged extracted netlist that the main configuration now uses,
   the 30-sample run at tt_27c_1v20 took 15 CPU minutes. offset_quiet_10k
   then read 8.1 mV at three sigma (sigma 2.3 mV), outside its 7 mV bound.
   After the stub reorder and the output clamp the same run gave 6.8 mV
   (sigma 2.1 mV, ``signoff sim signoff/uluwa.toml offset quiet --samples
   30``), and offset_quiet_100k 3.9 mV. The worst of the locked offset rows
   was 7.4 mV against 15 mV (offset_high_10k).

   The quiet bench is the idle bench's quiet part alone, 100 us a range
   with steps of up to 1 us. Its 30-sample rows quiet_dout_mismatch_10k and
   quiet_dout_mismatch_100k held with the drawn core extracted
   (tt_27c_1v20). dout stayed below 0.13 uV in every sample, and thr - hold
   ranged from 9.8 mV to 11.4 mV. The 30 samples took 5.0 CPU minutes.

Mismatch records of the 100 kb/s chain
   We ran rx100k_100mv and rx100k_500mv at tt_27c_1v20 with ten fixed-seed
   mismatch samples each, outside CI, with the drawn core extracted and the
   output clamp in place (``signoff sim signoff/uluwa.toml rx100k_100mv
   --corner tt_27c_1v20 --samples 10``, the same for rx100k_500mv). The
   tool also runs each bench once without mismatch. The 22 runs took about
   65 CPU minutes on a loaded machine.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Errors, worst sample
        - pwd_pct without mismatch
        - pwd_pct over 10 samples
        - hold_on_mv over 10 samples
      * - rx100k_100mv
        - 0
        - 2.46
        - 1.22 to 4.82
        - 68.8 to 78.2
      * - rx100k_500mv
        - 0
        - 6.06
        - 4.66 to 7.26
        - 651 to 691

   No sample lost a half-bit, and the worst pulse-width distortion was 4.8%
   and 7.3% of a half-bit against the 10% row. The median decision delay
   stayed within 1.37 to 1.48 us at 100 mV and 0.97 to 1.06 us at 0.5 V.
   An earlier record of five samples each on the schematic gave 1.1% to
   3.9% and 5.0% to 6.6%.

Offset sweeps stalled at ff
   At ff_70c_1v32 with 30 mismatch samples, samples 3, 11, 19 and 27 of
   the offset bench stopped their DC sweep with "timestep too small" where
   the Schmitt trigger on out flipped. In sample 19 the crossing lay beyond
   the failed point, and the search for it ran past the end of the vector.
   ngspice clamps an index out of range with a warning instead of failing,
   so the loop never ended and wrote 233 MB of warnings in six minutes.

   * The bench now has no Schmitt trigger on out. Its gates draw no DC
     current, so the sweep needs no load there.
   * Every search is bounded by its vector's length. A sweep that ends
     early or never crosses half the supply prints an error and fails the
     run.

   We recorded one 30-sample run at each of the two extreme corners,
   outside CI (``signoff sim signoff/uluwa.toml offset --corner CORNER
   --samples 30``), with the bias leaf and the core extracted. Every sample
   gave all eight offsets.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Worst 10 kb/s row, 3 sigma
        - Worst 100 kb/s row, 3 sigma
        - offset_quiet_10k, 3 sigma
        - CPU time
      * - ss_0c_1v08
        - 6.57 mV (low)
        - 3.66 mV (mid)
        - 6.68 mV
        - 504 s
      * - ff_70c_1v32
        - 7.06 mV (low)
        - 3.73 mV (high)
        - 6.96 mV
        - 467 s

   offset_quiet_10k holds at tt_27c_1v20 in CI. At ff it has 0.04 mV of
   room against its 7 mV bound, so a change to the preamp's input pairs or
   the bias leaf needs this record run again.

Decision delay
--------------

Decision delay twice its target
   The delay bench (benches/delay.sp, extracted core) steps inp by 20 mV
   either side of the common mode through the carrier filter resistor, with
   inn on a thr-like node. The preamp and Schmitt take 4.3 us at 10 kb/s and
   1.0 us at 100 kb/s at tt_27c_1v20, against the plan's targets of 2 us and
   0.2 us. out carries about 55 to 62 fF with the Schmitt, and 20 mV of
   overdrive gives only about 12 nA at 10 kb/s and 89 nA at 100 kb/s, so
   out slews slowly over the half volt from its rest to the trip point. The
   model bench's steps at 20 mV and 60 mV put about 1.1 us and 0.38 us of
   that in a lag ahead of the output slew, the recovery of the summer's
   inner nodes. The rise is 0.75 to 1.8 us slower than the fall at 10 kb/s,
   because bottom_right sits near 0.07 V while out rests low and must come
   back first. A low-side clamp beside xclamp_out (NMOS w = 0.3 um,
   l = 5 um, gate on ncasc) cut the 10 kb/s rise from 4.76 us to 3.11 us in
   a scratch copy of the core at tt. It is not in the design, since it
   changes the drawn core. The targets are not rows of the specification,
   and the chain's pulse-width rows hold with these delays.

Delay spread first defined over both edges
   The first delay_spread figure took the largest minus the smallest delay
   over both edges and every common mode. That folded the fixed rise-fall
   difference of 1.0 us at 10 kb/s into the spread, which then read 1.4 to
   2.1 us. The difference moves no edge as the field strength changes, and
   the chain's pulse-width rows carry it already, so the spread is now taken
   for each edge across common mode and the larger counts. The difference is
   printed on its own as delay_skew. delay_spread_100k then read 0.1007 us
   at ss_0c_1v08 against its 0.1 us bound.

Delay spread after the symmetric core
   No change was aimed at the spread itself. With the symmetric drawn core,
   whose output clamp now sits beside the fold devices on a short out
   track, and the catch devices, the delay bench gave a 100 kb/s spread of
   0.074, 0.093 and 0.079 us (tt, ss, ff) and mean delays of 0.88, 0.78
   and 1.00 us, against 1.01, 0.89 and 1.16 us before (CI run of f0f3760,
   extracted core). out lost 8 fF and no longer couples to pbias, which
   we take as the main cause, but we did not separate the two changes.

Envelope model
--------------

The model (model/uluwa.va) is refitted at every corner by the model bench
(model/bench.py) from block runs of the same netlists that the chain
simulates, preamp core extracted. These notes keep what went wrong while
it was brought up at tt_27c_1v20.

Single-pole preamp was 15% fast at 100 kb/s
   The first preamp model was a transconductor into one capacitance, set so
   that a 20 mV step gave the transistors' delay. On the chain's pattern it
   gave 1.21 us against the transistors' 1.43 us at 100 kb/s (15.5%). The
   transistors' delay at 60 mV is 0.55 us against 0.81 us at 20 mV, far
   more than a slew alone leaves, so a lag of about 0.38 us sits ahead of
   the slew. The model now passes the current through one lag fitted from
   the two steps, and keeps an output capacitance for each edge. The 10 kb/s
   rises, 0.7 us early before, then matched as well.

Carrier filter read from AC was too fast
   An AC run with hold forced gave a filter time constant of 17 to 23 ns,
   since out then rests at its limit and the pairs carry no Miller charge.
   In the chain, sig lags hold by 70 to 90 ns on every edge. The time
   constant is now the lag of sig behind hold through the 100 mV burst,
   with the preamp switching as in the chain.

Bleed rate depends on hold
   The first fall fit, a bleed that saturates near vss, needed a knee width
   of 0.49 V at 100 kb/s (ff_70c_1v32) to meet both the 100 mV and the
   0.5 V falls, far from the mirror's real saturation. The averager's
   strings draw (hold - thr) / R from hold on top of the mirrored bleed, so
   the fall is now fitted by least squares as a saturating bleed plus that
   string current.

Clamp stalled the transient
   The swing clamp of the first model had a conductance of 100 gm, which
   with 20 fF on out gave a node time constant of tens of ps, and one step
   run crawled on at about 0.2 ns a step near the lower limit for over ten
   minutes. The clamp conductance
   is now c_out per ns. Each range also keeps its own swing limits, since
   out rests at 0.06 V at 10 kb/s and at 0.18 V at 100 kb/s.

OpenVAF names
   floor is a reserved word in Verilog-A and stopped the compile. A model
   parameter cannot be set on an instance in ngspice, so the coil's
   amplitude is declared as an instance parameter.

Model delay after the circuit changes
   With the catch devices, the 0.21 pF hold capacitor, the hold-offs and
   the symmetric core, delay_error_pct rose from 6.9% to 11.3% at
   tt_27c_1v20 (CI run of f0f3760). The model gives 3.77 us and 1.17 us
   against the transistors' 3.71 us and 1.32 us, so the 100 kb/s range
   carries the error. model_delay still holds within its 15%. We have not
   looked into which change moved it.

Bit-error record
   make ber ran the model at the three corners over 2000 random bits a
   range (doc/ber_record.rst). The errors come in over a few mV, since the
   estimated input noise, 0.8 to 1.2 mV rms over the model's bandwidth, is
   small against the doubler's offset at small carriers. On the tree before
   the catch devices and the smaller hold capacitor, no bit was lost from
   40 mV up at tt_27c_1v20, from 35 mV up at ss_0c_1v08, and from 70 mV up
   at ff_70c_1v32, where 50 mV lost 49 bits at 10 kb/s and 2 at 100 kb/s.
   On the present tree (commit f0f3760's circuit) no bit is lost from 40 mV
   up at tt and ss and from 50 mV up at ff, in both ranges. The ff
   transistor run at 50 mV and 100 kb/s still loses one half-bit
   (stretch_50mv).

The fault's slicer fit stalled at ff
   The clean-clone run of 4cd926f did not catch detector_replica_to_vss.
   With the faulty detector the fit put the slicer's common mode at 18 mV,
   and at ff_70c_1v32 its DC sweep and its step run both stopped with
   "timestep too small, trouble with node nbias" where the Schmitt trigger
   flipped. The fit bench then failed instead of reporting the low hold.
   The preamp and slicer decks of the fit fed nbias from the bare 50 nA
   source, with none of the receiver's pin loads. They now carry the
   estimated wire loads of ip/uluwa.sp on iref, fast, out and dout. The
   same slicer deck then ran in 15 s instead of stopping after 40 s, and
   the faulty fit at ff_70c_1v32 gave hold_100mv_10k_mv = 28.5 against
   the row's 50 mV (``signoff sim signoff/uluwa.toml model_fit --corner
   ff_70c_1v32`` on a patched copy, detector as a schematic).

Wake frame
----------

The whole frame on transistors
   make pattern ran the 26-bit preamble and 0xC5A9 from quiet at 100 mV,
   both ranges, three corners, core extracted (doc/pattern_record.rst). No
   chip or bit was lost. The first preamble pulses are long while the
   averager settles from quiet, up to 30.9% of a half-bit at ss and
   100 kb/s. The wake pattern alone reads 1.3% to 4.0% at 10 kb/s, and
   4.5%, 2.9% and 10.4% at 100 kb/s (tt, ss, ff). The ff figure is over
   the 10% limit, while the four-bit segment of rx100k_100mv reads 7.4%
   there, so the segment does not hold for the whole pattern. The cause and
   its fix are in the preamp notes (stealing pair tunnelled into thr).

The whole frame after the fix
   make pattern then ran the frame at 100 mV and at 0.5 V in both ranges.
   All twelve runs recovered every bit with no glitch. The wake pattern
   reads 0.7%, 0.4% and 2.8% at 10 kb/s and 100 mV, 3.2%, 5.4% and 1.6% at
   10 kb/s and 0.5 V, 6.0%, 5.1% and 8.1% at 100 kb/s and 100 mV, and 6.5%,
   8.3% and 5.4% at 100 kb/s and 0.5 V (tt, ss, ff). At 100 kb/s every high
   pulse of the pattern is 2% to 8% short at 100 mV and 1% to 8% long at
   0.5 V, so a shift of the threshold helps one amplitude only at the cost
   of the other. The 100 kb/s segment benches read less than the frame at
   the same corners (4.3%, 3.8% and 5.5% at 100 mV in the CI run of
   f0f3760). The segment is four bits long and starts settled, so it shows
   neither the data sequences of 0xC5A9 nor what is left of the preamble's
   settling, and we have not separated the two.

The 100 kb/s frame with the drawn leaves
   We ran the two 100 kb/s frames again at the three corners on the tree of
   1db8128, with the preamp core, detector, bias block and Schmitt trigger
   extracted and the 1.5 pF series gate coupler (``make
   frame-frame_100k_100mv.CORNER`` and the same for 0.5 V, 8.6 to 9.4 CPU
   minutes a run). Every run recovered all 42 bits with no glitch. The
   wake pattern alone reads 6.17%, 5.28% and 8.02% at 100 mV and 6.70%,
   9.10% and 5.53% at 0.5 V (tt, ss, ff), against 6.0%, 5.1%, 8.1%, 6.5%,
   8.3% and 5.4% in the record. All are within the 10% limit, and ss at
   0.5 V moved furthest. The wake frame record keeps the earlier runs,
   since the 10 kb/s frames, at about 42 CPU minutes each, were not run
   again.

Runs of one bench at several corners
   signoff sim locks and empties the folder of a bench, so corners of one
   bench started side by side stopped each other. make pattern and make ber
   give each run its own --out folder.

CPU ledger
----------

The ledger holds one line a bench and configuration of a CI run. Each
figure is the time from the first to the last file of a run's folder in
the clean-clone run of e55fe84 (8 cores, nothing else running, one ngspice
thread a run), which stands for its CPU time. That run took 31.4 minutes
and 219 CPU minutes in all (13,007 s user and 121 s system), with the
preamp core, the detector, the bias block and the Schmitt trigger drawn
and extracted and the averager as a schematic. The same benches on the
preamp core alone took 220 CPU minutes on this machine at 4cd926f, with
helpers' runs beside them, against 190 CPU minutes on the machine of the
77a238d run.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - tt_27c_1v20
     - ss_0c_1v08
     - ff_70c_1v32
     - Sum
   * - uluwa, rx10k_100mv
     - 565 s
     - 559 s
     - 562 s
     - 1686 s
   * - uluwa, rx10k_500mv
     - 575 s
     - 558 s
     - 521 s
     - 1654 s
   * - uluwa, rx10k_50mv
     - 465 s
     - 467 s
     - 468 s
     - 1400 s
   * - uluwa, rx100k_100mv
     - 270 s
     - 270 s
     - 260 s
     - 800 s
   * - uluwa, rx100k_500mv
     - 228 s
     - 241 s
     - 215 s
     - 684 s
   * - uluwa, rx100k_50mv
     - 201 s
     - 197 s
     - 201 s
     - 599 s
   * - uluwa, range_quiet_start
     - 427 s
     - 448 s
     - 434 s
     - 1309 s
   * - uluwa, range_return
     - 226 s
     - 229 s
     - 227 s
     - 682 s
   * - uluwa, detector
     - 373 s
     - 381 s
     - 383 s
     - 1137 s
   * - uluwa, detector_fast
     - 230 s
     - 238 s
     - 227 s
     - 695 s
   * - uluwa, model (fit, model and two transistor chains)
     - 828 s
     -
     -
     - 828 s
   * - uluwa, model_fit
     -
     - 143 s
     - 182 s
     - 325 s
   * - uluwa, offset (30 samples)
     - 514 s
     -
     -
     - 514 s
   * - uluwa, quiet (30 samples)
     - 53 s
     -
     -
     - 53 s
   * - uluwa, delay, idle, gm, schmitt
     - 93 s
     - 83 s
     - 78 s
     - 254 s
   * - uluwa, three faults (wall time, make layout included)
     -
     -
     -
     - 174 s
   * - uluwa_preamp, gm finger by finger, margins, DRC, LVS, extraction
     - 
     -
     -
     - about 350 s
   * - uluwa_detector, uluwa_bias, uluwa_schmitt
     -
     -
     -
     - about 50 s
   * - set-up (packages, venv, pytest, make layout, model)
     -
     -
     -
     - about 150 s

The rows of signoff/uluwa.toml take 210 of the 219 minutes. Drawing the
three leaves cost the chain nothing that we could measure. rx100k_100mv at
tt_27c_1v20 took 200 s with the preamp core alone extracted and 197 s with
all four leaves extracted (``signoff sim`` on copies of the configuration).
Their own configurations add under a minute.

Estimates for what drawing still adds:

- The averager's configuration, its time constant by AC at three corners
  with DRC, LVS and extraction, about 1 minute.
- The averager extracted in every chain and block bench. The preamp core's
  merged extraction made a 100 kb/s chain run 9% slower (193 s to 211 s),
  so we expect 5% to 10% on the 210 minutes, 10 to 20 minutes.
- A configuration of the assembled macro with one 100 kb/s chain run at
  the typical corner, about 5 minutes, and make layout in each fault,
  seconds.

With all five blocks drawn the ledger then comes to about 235 to 245 CPU
minutes, and it does not close under 200. The clean-clone run of c4b033a, with the
same benches, took 31.6 minutes and 220 CPU minutes.

Cuts that change no figure, taken:

- The fitted rows of the typical corner read the model bench's fit, so
  model_fit no longer runs there. That saves one fit in the rows and one in
  the detector fault, about 150 s each.
- The offset bench lost its Schmitt load (O1). Every offset row at
  tt_27c_1v20 read within 0.01 mV of the figures of the 77a238d run in the
  run of 4cd926f. Its 30 samples took 514 s here, against 15 CPU minutes
  recorded on an earlier machine ("Mismatch" above), so the saving is not
  measured on one machine.

The fit's slicer deck gained the receiver's pin loads, which also cut its
run at ff from 40 s to 15 s, but that change moves the fitted figures a
little and is a fix rather than a cut.

The model bench's transistor runs repeat rx10k_100mv and rx100k_100mv at
the typical corner, most of its 828 s. signoff gives a figure to one bench,
and model_delay is a locked row on the model bench, so the comparison
cannot read the chain benches' runs. The 10 kb/s chains spend most of
their time on the pattern itself (224 of 357 s in the rusage of an earlier
run). We found no further cut that leaves every figure as it is, so the
run time stands on the open list.
