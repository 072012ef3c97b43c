Design notes
============

These notes keep each failure that we met while building the first transistor
chain, with its cause and the fix. Figures name the bench and corner that gave
them, and all come from the schematic.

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

Averager and carrier filter
---------------------------

Parked capacitor loaded thr
   With the parked 9/10 capacitor hanging on thr through its own resistor,
   thr reached 0.205 V after 190 us of 0.5 V peak at 100 kb/s from quiet,
   against a hold mean of 0.329 V (tt). Hung on hold with its own lift, it
   reached 0.316 V against 0.315 V. Note that the two resistors then act in
   parallel at 10 kb/s, so the 10 kb/s time constant is about 2 bits instead
   of 4.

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
