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

Figures lost between analyses
   The first chain deck kept the amplitude calibration in ngspice vectors. Each
   new analysis opens a new plot, so the vectors vanished after the first
   reset and the calibration silently did not happen. The deck now carries
   every figure that crosses an analysis in a control variable.
