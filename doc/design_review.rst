Design review
=============

The plan was reviewed before design work by reading it against the
specification, and a second reading of the plan followed. Neither reading
simulated anything. A review of the first transistor cut came next, from
its netlists, benches and waveforms (cases V1 to V6 and W1 to W3). A
review of the landed netlists, drawn core and waveforms, with runs made as
a new user would, gave cases P1, E1, L1 to L5, T1 and T2. A review of the
landed netlists and of the plan for the drawn macro, read against the
kit's models, PCells and rule decks, gave D1 to D3, F3 and F4, a clean
machine gave N1, and mismatch runs at ff gave O1. The
table keeps each failing case that held, in our own
words, with the fix that the circuit now carries and the bench or row that
shows it. Figures at the typical corner are listed under the table and come
from the sign-off run named there, with the drawn leaves extracted.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - An NMOS series diode M2 biased from its cathode conducts backwards when
       the clamp pulls X low, so hold never leaves its rest level at 100 mV.
     - high
     - Superseded by S1. M2 is an NMOS whose gate follows X through a cmim
       and sits one replica V_GS above it, so it is compensated from its
       anode like M1.
     - detector bench (detector_hold_100mv, detector_hold_525mv), errors rows
   * - R2
     - The averager resistor drawn as one device and the replica put two to
       three times the planned capacitance on hold, and the fall at 0.5 V
       became slow.
     - high
     - C_hold counts the whole node. The averager resistors are 1 MOhm
       segments. The bleed and the fast bleed are sized on the measured node.
     - detector bench (detector_chold_10k, detector_chold_100k,
       detector_slope_10k, detector_slope_100k), pwd rows
   * - R3
     - At 100 kb/s a fixed bleed makes 0.5 V pulses late on the fall and
       100 mV pulses late on the rise.
     - high
     - See S3. A follower from thr adds bleed at large carriers, the carrier
       filter pole sits near 2 MHz on the real preamp input, and the 100 kb/s
       threshold is 0.73 of the mean.
     - detector bench skew rows, pwd_100mv_100k, pwd_500mv_100k
   * - R4
     - A lift drawn from the range's mirrors grows tenfold at 100 kb/s and
       sits above the hold crest at 100 mV.
     - high
     - The lift is a fixed PMOS branch on pbias that the range does not
       switch.
     - idle bench (quiet_lift_10k, quiet_lift_100k, quiet_dout_10k,
       quiet_dout_100k)
   * - R5
     - The parked 9/10 capacitor keeps a stale average through a 100 kb/s
       session, and a return to 10 kb/s starts far above the new hold level.
     - high
     - The parked part tracks through its own resistor, from hold (see S2).
     - range_return bench (range_return_errors)
   * - R6
     - Tenfold density in the tails moves the IN1 knee with the range while
       the starved IN3 knee stays, and gm dips at the low takeover.
     - medium
     - Every mirror output is a fixed section plus a switched section nine
       times its size, so densities and knees are the same in both ranges.
     - gm rows at every corner
   * - R7
     - A planted fault with IN3 equal to IP2 moves mid-supply gm by 1.5% and
       no row catches it.
     - medium
     - The planted fault returns the drains of MN5-6 to vdd instead. Mid gm
       then rises by half and both gm rows fail.
     - the two stealing_drains_to_vdd faults
   * - R8
     - A 10 kb/s chain run of 6,100 carrier cycles could take 4 to 18 CPU
       minutes, and nine of them would pass the CI aim.
     - medium
     - The chain runs once per corner from a settled averager, faults aim at
       the gm bench, and the README states the measured CPU time and maximum
       step of one run.
     - README, CPU time of rx10k_100mv
   * - S1
     - A PMOS M2 compensated from its cathode needs its gate below vss at
       100 mV peak, and hold stays near ground.
     - high
     - Confirmed on the detector bench (hold 0.22 mV after 4 us, tt,
       100 kb/s). Fixed as written under R1.
     - detector_hold_100mv, errors_100mv rows
   * - S2
     - A parked capacitor that hangs on thr through its own resistor still
       loads thr at 100 kb/s, and a quiet start leaves thr far below the mean
       after the preamble.
     - high
     - Confirmed (thr 0.205 V against a hold mean of 0.329 V after 190 us).
       The parked resistor runs from hold with its own lift.
     - range_quiet_start bench (range_quiet_start_errors, range_quiet_start_pwd)
   * - S3
     - One fixed bleed cannot serve both amplitudes at 100 kb/s, and a
       static-gate MOS diode gives far less than the planned hold at 100 mV.
     - high
     - Held in part. Hold at 100 mV is near 80 mV, with a doubler offset near
       120 mV against the planned 30 mV, because the compensated diodes
       conduct backwards at the replica density. The fast bleed follows thr,
       and the 100 kb/s threshold divider moves the crossing down the tank
       envelope at 100 mV.
     - detector bench skew rows, pwd rows at 100 kb/s
   * - S4
     - The offset rows allow 15 mV while the lift that holds dout low in
       quiet is 10 mV.
     - medium
     - Two project rows bound the 3-sigma offset at the quiet common mode to
       7 mV in each range, and two more hold thr - hold in quiet at 7 mV or
       more at every corner, so passing both keeps dout low.
     - offset_quiet_10k, offset_quiet_100k, quiet_lift_10k, quiet_lift_100k,
       quiet_dout rows
   * - V1
     - The 100 kb/s chain runs started thr at the full mean plus the lift,
       while the divided threshold settles near 0.73 of the mean, so thr
       still fell from 0.30 V to 0.27 V across the measured segment
       (rx100k_500mv, ss_0c_1v08).
     - high
     - Every chain run computes the settled threshold of its own range and
       starts the averager there, strings included. Each chain bench prints
       thr_drift_mv, the change of thr over one bit scaled to the pattern.
     - thr_drift rows of every chain bench (2 mV)
   * - V2
     - With the parked string on hold, the two resistors acted in parallel
       at 10 kb/s, and the averager time constant was two bits, not four.
     - high
     - A switch cuts the parked string off at 10 kb/s. The capacitors were
       resized for the preamp's thr input, giving 4.0 and 4.1 bits at tt.
     - averager_tau_10k, averager_tau_100k (detector bench)
   * - V3
     - Under 1% of pulse-width margin at two corners, with opposite signs
       (pwd_500mv_100k 9.39% at ss, pwd_100mv_100k 9.21% at ff).
     - high
     - Yes, at the main corners. A stronger fast bleed at 100 kb/s took the
       0.5 V case at ss to 8.0% on the schematic, and the divider in both
       ranges lowers the share at 100 mV. With the core extracted the
       preamp's fall grew, because out rose to the supply and dragged the
       folding node with it. A weak clamp from out to vss on the fold gate
       line now keeps the folding node off the supply. Every pwd row holds
       8% at the three corners but pwd_500mv_10k at ss (8.4%). At the
       crossing of ff, 70 C, 1.32 V and wcs passives the 100 mV case reads
       12.7%, with the lift at 16.4 mV (open item crossing_lift).
     - stretch rows pwd_*_margin (8%) beside the four pwd rows
   * - V4
     - A wake-up from quiet at 100 kb/s lost two half-bits at ss, and its
       first pulse was 25.4% long at tt.
     - high
     - The reader must send a preamble of Manchester zeros until thr is
       within 2% of its settled level, 20 bits at ss_0c_1v08 and 14 at tt.
       The range_quiet_start bench sends 26 bits. The pulse-width row still
       misses at ss, because the fast bleed's gate follows the parked
       capacitor, which is slower than thr from quiet.
     - range_quiet_start_errors, range_quiet_start_pwd
   * - V5
     - The amplitude-following bleed is set by rhigh and a V_GS, not by the
       cascoded mirrors, and the main bleed is uncascoded.
     - medium
     - Not fixed. It stays a deviation and stands open. The main bleed
       stays uncascoded because hold sits below 0.1 V at the smallest
       carrier.
     - open item bleed_mirrors, crossings table
   * - V6
     - Bench upkeep: an .ic on a leaf's inner node, two copies of the bias
       and preamp in gm and offset, a second carrier and calibration in the
       detector bench, and eight typed copies of one interpolation.
     - low
     - park is an averager port that the top brings out. gm and offset hold
       one copy each with an alterparam on the range, and the offset
       interpolation is typed once. The detector bench uses the chain's
       fixtures. Every figure kept its name.
     - every bench that names these figures
   * - W1
     - Raising fast shared the charge of the switched gate lines with the
       live ones, starved every bias line for about 120 us, and dout went
       high for about 39 us in quiet.
     - high
     - Every 9-unit section keeps its gate on the live line and is switched
       in its drain path. The lines now settle within 5 mV in 17 to 68 us
       and the lift holds, but dout still pulses high for about 1 us as the
       sections turn on faster than the summer mirror follows, and at
       power-up while the reference charges nbias. Cases T1 and T2 below
       take up both pulses.
     - quiet_dout_toggle_raised, quiet_dout_toggle_cleared,
       power_up_dout_10k, power_up_dout_100k (idle bench)
   * - W2
     - Under a steady carrier at 10 kb/s thr settled at hold plus the lift,
       and dout fell while the carrier was still on.
     - medium
     - The divider acts in both ranges, so thr settles below hold. The
       margin is short of 7 mV at ff.
     - detector_steady_margin_10k, detector_steady_margin_100k
   * - W3
     - The quiet lift was a fixed current into rhigh and followed the
       resistor corner, falling to 5.7 mV with ss transistors, bcs passives
       and 70 C.
     - medium
     - The lift current is a Widlar voltage across rhigh of the same kind,
       so the lift is a ratio of rhigh values. It still follows the PMOS
       corner and temperature, and the ss, bcs crossings stay below 7 mV.
     - quiet_lift_10k, quiet_lift_100k, crossings table
   * - P1
     - The reader's whole 100 kb/s frame at 100 mV read 10.75% pulse-width
       distortion at ff_70c_1v32, every high pulse short, while the
       pattern segment read 7.38%. The threshold took too large a share of
       the small swing, since the quiet lift grew to 11.5 mV at the fast,
       hot corner.
     - high
     - Most of the growth was gate current of MP6 into thr, whose channel
       sat at the supply while MP5-6 emptied the MN3-4 tail. Two catch
       devices now take IP3's surplus to vss and hold that tail near
       0.45 V. The lift branch went to 1/26 of the reference, so the lift
       meets 7 mV at every corner without the leakage.
     - make pattern record (both ranges, 100 mV and 0.5 V, three corners),
       pwd rows, detector_steady_margin_10k and _100k, quiet_lift rows,
       crossings table
   * - E1
     - A short dout glitch between two chip centres changed neither the
       errors nor pwd_pct, and the unmatched edges went uncounted.
     - medium
     - The measurement prints glitches, the dout edges from the first
       expected edge on that match no expected edge. pytest cases hold a
       0.3 us glitch at 2, an edge in the lead chip at 0 and a garbled
       file as a failure.
     - glitch rows on every chain bench (glitches_*, range_quiet_start_glitches,
       range_return_glitches), tests/test_measure.py
   * - L1
     - Both top-source channels used one track order, so the left net lay
       nearer the devices. top_left_mid_sw carried 62.9 fF and
       top_right_mid_sw 84.1 fF.
     - high
     - The channels that hold a matched pair alternate its order, with the
       right-hand net outside in half of them.
     - symmetry bench (layout_top_mismatch, layout_top_sw_mismatch,
       layout_bottom_mismatch)
   * - L2
     - out ran 147 um along the PMOS tail tier to the output clamp and
       coupled 5.3 fF to pbias, which the other blocks share.
     - medium
     - The clamp sits beside the fold devices on their out track. out now
       couples nothing measurable to pbias.
     - symmetry bench, chain benches
   * - L3
     - The shield spines were 1.2 um stubs, so inn coupled 0.75 fF to out
       and 2.6 fF each to fast and fast_b.
     - medium
     - Every quiet spine runs the full height, with a supply spine on both
       sides of each input, and fast and fast_b run outermost.
     - symmetry bench (layout_out_to_inn, layout_fast_to_inn,
       layout_fast_b_to_inn)
   * - L4
     - The dummy left of mn1 copied the cascode's unit, unlike the one on
       the right. mn5-6 and mp5-6 had the same fault.
     - medium
     - Each dummy copies the unit beside it, and two dummies stand where
       two shapes meet.
     - DRC and LVS of the drawn core, offset rows
   * - L5
     - mirror coupled 22.0 fF to bottom_right and 13.9 fF to bottom_left.
     - low
     - The sinks moved so their stubs no longer run side by side, and the
       mirror spine is shielded.
     - symmetry bench (layout_bottom_mismatch)
   * - T1
     - Raising fast in quiet sent dout to the supply for about 1.2 us, and
       the edge stepped sig, hold and thr by about 36, 18 and 22 mV.
     - medium
     - Paths held one by one showed the pulse comes from the summer mirror
       recharging, not from the input step. With sig, hold and thr on
       1 uF dout was still high for 1.1 us. The Schmitt trigger now holds
       dout low for some microseconds after fast rises. The input step is
       still there and settles within the hold-off.
     - quiet_dout_toggle_raised, quiet_dout_toggle_cleared (idle bench)
   * - T2
     - After the supply ramp dout went high at 10 kb/s at every corner, and
       at 100 kb/s at ss, because the 50 nA reference needs about 100 us to
       bring nbias up and the bleed pulls hold below thr only then.
     - medium
     - A start-up kick in the bias block drives nbias, ncasc, pbias and
       pcasc while a node charged by the supply ramp stays high, and two
       master units end it as nbias arrives. A power-up timer in the
       Schmitt trigger, discharged by one cascoded bias unit, holds dout
       low until about 30 us after the bias is up. dout may follow the
       carrier 32 to 37 us after the end of a 10 us ramp.
     - power_up_dout_10k, power_up_dout_100k (idle bench)
   * - N1
     - On a machine whose python3 is Debian's, pip refused to install the
       project's packages outside a virtual environment, so a clean machine
       could not run the README's test command.
     - medium
     - ``make install`` makes a virtual environment under build/venv, .ci/run
       installs python3-venv, and every target runs from it.
     - clean-clone run of .ci/run with an empty HOME (README, Run time)
   * - O1
     - At ff with 30 mismatch samples, four offset sweeps stopped where the
       Schmitt trigger on out flipped, and in one the crossing search never
       ended, because ngspice clamps an index out of range with a warning.
     - medium
     - The offset bench has no Schmitt trigger on out. Every search is
       bounded by its vector's length, and a sweep that never crosses
       fails the run.
     - offset rows, 30-sample records at ss_0c_1v08 and ff_70c_1v32
       (design notes, "Offset sweeps stalled at ff")
   * - D1
     - Drawing adds configurations, extraction and larger extracted decks
       to a CI run that had about 10 CPU minutes of room.
     - high
     - A CPU ledger in the design notes, a bench and configuration a line.
       The merged leaves cost a chain run nothing measurable, and the fit
       at the typical corner runs once.
     - CPU ledger (design notes), run time of the clean-clone run (README)
   * - D2
     - Two MIM bottom plates sat on the high-impedance nodes X and
       seriesgate, about 20 fF and 5 fF to substrate.
     - high
     - Each MIM's second terminal, its Metal5 bottom plate, is on the
       driven or low-impedance node (``xcouple x rf_in``, ``xgatecouple
       seriesgate x``), and the fault patch was regenerated with it.
     - detector_hold_100mv, detector_steady_margin_10k,
       detector_steady_margin_100k on the drawn detector
   * - D3
     - The detector fault patched only the schematic, while the benches
       would simulate the unchanged drawn detector.
     - high
     - The fault builds with ``make layout``, whose script reads the
       patched netlist. The patched netlist draws DRC and LVS clean.
     - fault detector_replica_to_vss (model_hold_100mv_10k)
   * - F3
     - A 1 mV offset between the bias master and a replica source moves
       hold at 100 mV by about 1 mV, and the thinnest margin had 0.31 mV
       of room.
     - medium
     - The replica sources and their 9-unit sections are copies of the
       master's PMOS unit (w = 0.5 um, l = 5 um) at its 6.5 um pitch and
       orientation, between dummies, as the bias leaf draws the master.
     - bias_leaf_unit_current rows, detector_leaf_hold_100mv, steady
       margin rows
   * - F4
     - No row read the coupling from the range lines into the sensitive
       nets of the smaller leaves.
     - medium
     - layout/kick.py prints C_coupling VDD / C_node for each sensitive net
       of a leaf from its extraction. start and dout join at assembly.
     - kick rows of each leaf's configuration (at most 0.24 mV)


Figures at the typical corner
-----------------------------

All figures are from tt_27c_1v20, in the sign-off run that CI made of
commit c4b033a (`signoff run signoff/uluwa.toml`), with the preamp core, the
detector, the bias block and the Schmitt trigger extracted and the
averager as a schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 50 20 20

   * - Case
     - Figure
     - 10 kb/s
     - 100 kb/s
   * - R1
     - hold at 100 mV peak (detector benches)
     - 75.1 mV
     - 73.1 mV
   * - R1
     - hold at 525 mV peak (detector benches)
     - 721 mV
     - 620 mV
   * - R2
     - whole capacitance on hold, quiet, preamp and averager as load
       (detector benches)
     - 1.01 pF
     - 1.92 pF
   * - R2
     - slope S of hold after the carrier stops (detector benches)
     - 0.293 V/us
     - 0.820 V/us
   * - R3
     - rise and fall crossing of sig against thr, 100 mV peak
     - 0.78 us, 0.93 us
     - 0.48 us, 0.39 us
   * - R3
     - rise and fall crossing of sig against thr, 525 mV peak
     - 0.41 us, 1.52 us
     - 0.33 us, 0.53 us
   * - R4
     - thr - hold in quiet, whole chain (idle bench)
     - 7.85 mV
     - 8.50 mV
   * - R5
     - half-bit errors of two 10 kb/s bits at 500 mV after fast is
       cleared in quiet, 12 us after settled 100 kb/s data (range_return
       bench)
     - 0
     -
   * - S2, V4
     - errors and pulse-width distortion of a 100 kb/s pattern after a
       26-bit preamble from quiet at 500 mV (range_quiet_start bench)
     -
     - 0, 6.22%
   * - V2
     - averager time constant (detector benches)
     - 3.97 bits
     - 4.20 bits
   * - W1
     - highest dout in quiet after fast is cleared (10 kb/s column) and
       after it is raised (100 kb/s column), idle bench
     - 0.0027 mV
     - 0.0038 mV
   * - W2
     - hold minus thr under a steady 100 mV carrier (detector benches)
     - 12.3 mV
     - 11.0 mV

The capacitance on hold is taken in quiet by an AC measurement. At 100 kb/s
M2 then conducts at its larger replica current, so part of the coupling
capacitor appears on hold. We have not measured the node with the carrier on.
