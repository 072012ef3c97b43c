ULUWA datasheet
===============

ULUWA is a 13.56 MHz on-off-keyed wake-up receiver macro on IHP SG13G2 for
a body-worn sensor patch. A threshold-compensated MOS doubler rectifies the
carrier, an averager follows the mean of the detector output as the slicing
threshold, a constant-gm rail-to-rail preamplifier with three NMOS and three
PMOS pairs compares the two, and a Schmitt trigger drives ``dout``. The pin
``fast`` selects 10 kb/s or, at ten times the bias, 100 kb/s.

Every figure below names the run that made it and the netlist that it
simulated. "Extracted leaves" means the drawn preamp core, detector, bias
block and Schmitt trigger extracted (capacitance only, parallel fingers
merged) with the averager as a schematic and estimated wiring between the
blocks, which is how every transistor bench of the sign-off runs. "Extracted
core" marks older runs, with only the preamp core drawn. "Model" means the envelope model
refitted at that corner. Figures marked CI come from the sign-off run of
``.ci/run`` named in the README, from its ``spec/values.csv``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - rf_in
     - in
     - 13.56 MHz, 0.1 to 0.5 V peak
     - carrier from the matching network
   * - iref
     - in
     - 50 nA into the pin
     - bias reference
   * - fast
     - in
     - CMOS
     - 0 selects 10 kb/s, 1 selects 100 kb/s
   * - dout
     - out
     - CMOS, one kit inverter load
     - high while the carrier is on, low in quiet, held low after power-up
       and for some microseconds after fast rises (see Start-up and range
       change)
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, moving no faster than 0.24 V a millisecond
     - 0 to 70 C

Reader frame
------------

The reader sends a preamble of Manchester zeros (IEEE 802.3 convention, a
zero is carrier on then off) and then the 16-bit wake pattern 0xC5A9, most
significant bit first. From quiet the preamble must last 26 bits in either
range, so that the averager settles before the pattern. The first pulses of
the preamble come out long while it settles, up to 36% of a half-bit at
100 kb/s, and carry no data.

The whole frame ran on transistors from a quiet start at 100 mV and
0.5 V peak (``make pattern``, extracted core, doc/pattern_record.rst). The
README names the circuit that each run used.

.. list-table::
   :header-rows: 1

   * - Range
     - Peak
     - Corner
     - Bit errors of 42
     - Glitches
     - Pulse-width distortion, wake pattern (% of a half-bit)
     - Same, whole frame
   * - 10 kb/s
     - 100 mV
     - tt_27c_1v20
     - 0
     - 0
     - 0.67
     - 8.72
   * - 10 kb/s
     - 100 mV
     - ss_0c_1v08
     - 0
     - 0
     - 0.42
     - 8.17
   * - 10 kb/s
     - 100 mV
     - ff_70c_1v32
     - 0
     - 0
     - 2.77
     - 6.27
   * - 10 kb/s
     - 0.5 V
     - tt_27c_1v20
     - 0
     - 0
     - 3.19
     - 16.1
   * - 10 kb/s
     - 0.5 V
     - ss_0c_1v08
     - 0
     - 0
     - 5.39
     - 21.0
   * - 10 kb/s
     - 0.5 V
     - ff_70c_1v32
     - 0
     - 0
     - 1.62
     - 8.03
   * - 100 kb/s
     - 100 mV
     - tt_27c_1v20
     - 0
     - 0
     - 5.99
     - 22.8
   * - 100 kb/s
     - 100 mV
     - ss_0c_1v08
     - 0
     - 0
     - 5.14
     - 22.2
   * - 100 kb/s
     - 100 mV
     - ff_70c_1v32
     - 0
     - 0
     - 8.13
     - 17.6
   * - 100 kb/s
     - 0.5 V
     - tt_27c_1v20
     - 0
     - 0
     - 6.54
     - 31.6
   * - 100 kb/s
     - 0.5 V
     - ss_0c_1v08
     - 0
     - 0
     - 8.34
     - 35.8
   * - 100 kb/s
     - 0.5 V
     - ff_70c_1v32
     - 0
     - 0
     - 5.41
     - 28.0

Every run is within the 10% limit. The 100 kb/s runs at ff_70c_1v32 and
100 mV and at ss_0c_1v08 and 0.5 V are just over our 8% aim.

Characteristics
---------------

Figures marked CI come from the clean-clone run of commit c4b033a named in
the README, with the drawn leaves extracted. Where a
figure has three values they are tt_27c_1v20, ss_0c_1v08 and ff_70c_1v32.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Parameter
     - 10 kb/s (fast low)
     - 100 kb/s (fast high)
     - Source
   * - Bit rate, Manchester
     - 10 kb/s, 50 us half-bit
     - 100 kb/s, 5 us half-bit
     -
   * - Sensitivity, no half-bit lost on the pattern segment at every corner
     - 100 mV peak
     - 100 mV peak
     - CI, chain benches, extracted leaves
   * - 50 mV peak, half-bits lost
     - 0, 0, 0
     - 0, 0, 1
     - CI, stretch rows, extracted leaves
   * - Least peak with no bit lost in 2000
     - 40, 40, 50 mV
     - 40, 40, 50 mV
     - make ber, model
   * - Supply current in quiet, 1.2 V, 27 C, reference excluded
     - 0.228 uA
     - 1.87 uA
     - CI, idle bench, extracted leaves
   * - Decision delay of preamp and Schmitt, 20 mV overdrive either side of
       the common mode, mean of rise and fall
     - 3.91, 3.22, 4.87 us
     - 0.925, 0.832, 1.06 us
     - CI, delay bench, extracted leaves
   * - Spread of that delay from 0.1 V to VDD - 0.1 V common mode
     - 0.478, 0.571, 0.682 us
     - 0.079, 0.095, 0.078 us
     - CI, delay bench, extracted leaves
   * - Rise minus fall decision delay
     - 0.90, 1.08, 1.18 us
     - 0.048, 0.082, 0.066 us
     - CI, delay bench, extracted leaves
   * - Decision delay of the whole chain, envelope edge to dout, 100 mV, tt
     - 3.89 us (model 4.09 us)
     - 1.36 us (model 1.23 us)
     - CI, model bench, extracted leaves and model
   * - Pulse-width distortion, worst of 100 mV and 0.5 V
     - 3.25, 5.47, 2.02% of a half-bit
     - 4.64, 4.92, 5.38% of a half-bit
     - CI, chain benches, extracted leaves
   * - Preamp offset, mean ± 3 sigma, 30 samples, all three common modes, tt
     - -5.04 to 6.43 mV
     - -3.45 to 3.67 mV
     - CI, offset bench, extracted leaves
   * - Input-stage gm deviation from 0.1 V to VDD - 0.1 V
     - 7.75, 8.91, 11.6%
     - 5.97, 11.1, 8.53%
     - CI, gm bench, extracted leaves
   * - Input-stage gm at the common mode of the 100 mV runs (about 38 mV), tt
     - 590 nS
     - 4.30 uS
     - CI, model bench, extracted leaves
   * - Preamp input noise over the model's bandwidth (estimate from .noise)
     - 1.04, 1.08, 1.30 mV rms
     - 0.83, 0.81, 0.86 mV rms
     - CI, model bench (tt) and model_fit bench, extracted leaves

The plan aimed at a decision delay of 2 us and 0.2 us. The core reaches
about twice that at 10 kb/s and four to five times at 100 kb/s, and the
pulse-width rows hold with it.

Start-up and range change
-------------------------

A start-up kick in the bias block brings the bias lines up within the
supply ramp, and a timer in the Schmitt trigger holds dout low until about
30 us after the bias is up. On a supply ramp as slow as 1 ms the timer runs
out during the ramp, and dout can follow the supply while the supply is
below its range. After a 10 us supply ramp dout may follow the carrier
31.9, 36.9 and 35.2 us after the ramp ends at 10 kb/s, and 34.2,
35.8 and 35.7 us at 100 kb/s. These come from the power-up runs of the idle
bench while the circuit was designed (extracted core, design notes,
"Power-up with the averager empty"), and the rows power_up_dout_10k and
power_up_dout_100k of the CI run hold dout below 0.005 mV after the ramp.
At 100 kb/s the ramp lifts thr to about 0.2 V, so a reader that starts
right after power-up must send the 26-bit preamble.

When fast rises, dout is held low for 5.3, 6.6 and 8.2 us (ss, tt, ff),
while the summer mirror follows the tenfold bias. These come from runs
with the Schmitt trigger as a schematic. Drawn, its settle node carries
15.7 fF of wiring beside the 54 fF timing capacitor, so the hold-off is
longer, and it exceeds 8 us at tt_27c_1v20 and ff_70c_1v32. Clearing fast
needs no hold-off. Both toggles hold dout low in quiet in the CI run
(quiet_dout_toggle_raised and quiet_dout_toggle_cleared).

dout stays low in quiet while the supply moves within its range no faster
than 0.24 V a millisecond. At 100 kb/s a faster fall, such as across the
whole range within 100 us, pulls thr below sig through the preamp's input
pairs and raises dout in quiet.

Sleep current
-------------

Supply current with no carrier, reference excluded, from the idle bench of
the CI run (extracted leaves). The idle bench starts each range at its quiet
operating point and averages the supply current from 100 us to 200 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 kb/s
     - 100 kb/s
   * - tt_27c_1v20
     - 0.228 uA
     - 1.87 uA
   * - ss_0c_1v08
     - 0.233 uA
     - 1.81 uA
   * - ff_70c_1v32
     - 0.283 uA
     - 2.37 uA

At 1.2 V the 10 kb/s range draws 0.27 uW, the 100 kb/s range 2.2 uW, and
the 50 nA reference adds 60 nW.

Area
----

.. list-table::
   :header-rows: 1

   * - Leaf
     - Drawn size
     - Area
   * - uluwa_preamp
     - 244.1 um by 275.8 um
     - 67,312 um2
   * - uluwa_detector
     - 157.4 um by 104.8 um
     - 16,483 um2
   * - uluwa_bias
     - 103.4 um by 57.6 um
     - 5,957 um2
   * - uluwa_schmitt
     - 87.9 um by 31.9 um
     - 2,809 um2

The areas are signoff's figures of the GDS that ``make layout`` writes. The
averager is not drawn yet. Its devices take 14,141 um2 (gate with source and
drain strips, cmim plates, rhigh bodies with one leg of each bent segment),
about 28,300 um2 doubled for spacing and wiring (``python3
doc/plots/macro_area.py``). With the drawn leaves that puts the whole macro
near 0.121 mm2 before the top-level wiring, an estimate rather than a
layout.

Curves
------

The curves were made on the circuit of commit f0f3760, which 77a238d
keeps. The hold curve was drawn again from a model_fit run on the tree of
c683e05.

.. figure:: gm_vs_cm.png

   Input-stage gm against common mode in both ranges at the three corners
   (``make plots``, signoff sim gm, extracted core).

.. figure:: delay_vs_cm.png

   Preamp and Schmitt decision delay against common mode for a 20 mV
   overdrive either side of the common mode, both ranges, three corners
   (``make plots``, signoff sim delay, extracted core).

.. figure:: hold_vs_amplitude.png

   Detector hold against the carrier peak at rf_in, transistor points from
   the fit's detector bursts and the model's fitted curve (signoff sim
   model_fit, extracted core).

.. figure:: ber_vs_amplitude.png

   Bit-error rate against amplitude over 2000 random bits a range
   (``make ber``, model with its estimated input noise).

.. figure:: preamp_layout.png

   The drawn preamp core (``make picture``).

.. figure:: detector_layout.png

   The drawn detector: the bleed units one a row at the bottom, the replica
   sources in the PMOS row, the clamp and series devices beside their
   replicas, and the MIMs on top (``make picture``).

.. figure:: bias_layout.png

   The drawn bias block: the PMOS unit row on top, the 80 um NMOS units in
   one column below (``make picture``).

.. figure:: schmitt_layout.png

   The drawn Schmitt trigger (``make picture``).

Limits of the figures
---------------------

- The input noise of the model is an estimate from ``.noise`` of the
  preamp, integrated from a hundredth of the bit rate up to the preamp's
  unity-gain frequency and injected as a seeded white source. ngspice's
  devices are silent in transient, so no transistor run carries noise.
- The model's decision delay matches the transistors' on the chain's
  pattern at tt_27c_1v20 (model_delay). At the other corners the model is
  refitted but not compared.
