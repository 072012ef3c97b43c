Wake frame record
=================

We run the whole receiver chain on transistors through one complete wake
frame, starting from quiet with the averager at its quiet level. The frame
holds 2 quiet lead chips, 26 preamble bits (Manchester zeros), the wake
pattern 0xC5A9 sent MSB first, and 1 quiet tail chip, at 100 mV peak at the
detector. Each bench of signoff/records/uluwa_records.toml runs at the three
main corners.

These figures come from ``make pattern``, with the drawn preamp core
extracted, since the configuration simulates the extracted core (its
parallel fingers merged) with the other blocks as schematics.

How we read the figures
-----------------------

- Half-bit errors are the chips of the whole frame, lead and tail included,
  that dout gets wrong at their centres after the median edge delay
  (``python3 -m uluwa.measure``).
- Bit errors count all 42 bits of the frame (``python3 -m uluwa.ber``). A bit whose
  two chips are equal is invalid, shown as x, and counts as an error.
- pwd_pct is the largest deviation of a pulse between two expected edges
  from its nominal width, in percent of a half-bit. Pulses are numbered from
  0, and bits from 0 within the preamble and within the pattern. The
  pattern pwd_pct reads the 16 pattern bits alone, from the last preamble
  chip on, as the chain benches read their segment. The first pulses of
  the preamble are long while the averager settles from quiet.
- CPU time is user plus system time of the run's ``signoff sim``.
- A run that gave no readable dout stays in the record as a failed run.

Summary
-------

================  ===========  =========  ===============  ==========  =======  ===============  ========
Bench             Corner       Amplitude  Half-bit errors  Bit errors  pwd_pct  Pattern pwd_pct  CPU time
================  ===========  =========  ===============  ==========  =======  ===============  ========
frame_10k_100mv   tt_27c_1v20  98.0 mV    0                0           10.912   1.285            36.9 min
frame_10k_100mv   ss_0c_1v08   97.9 mV    0                0           11.212   1.264            36.7 min
frame_10k_100mv   ff_70c_1v32  98.1 mV    0                0           5.975    3.994            37.3 min
frame_100k_100mv  tt_27c_1v20  98.1 mV    0                0           28.808   4.535            7.2 min
frame_100k_100mv  ss_0c_1v08   97.9 mV    0                0           30.947   2.911            7.1 min
frame_100k_100mv  ff_70c_1v32  98.7 mV    0                0           17.070   10.363           7.0 min
================  ===========  =========  ===============  ==========  =======  ===============  ========

frame_10k_100mv at tt_27c_1v20
------------------------------

=================================  ============================================================================================
Figure                             Value
=================================  ============================================================================================
Corner                             tt_27c_1v20
Range                              10 kb/s, fast low
Amplitude at the detector          98.0 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
pwd_pct                            10.912
Worst pulse                        pulse 0, high, 1 chip from 100 us, preamble bit 0
pwd_pct of the wake pattern alone  1.285
CPU time                           36.9 min
Run folder                         build/signoff/uluwa_records.sim.frame_10k_100mv.tt_27c_1v20/spec/frame_10k_100mv/tt_27c_1v20
=================================  ============================================================================================

::

   sent     00000000 00000000 00000000 00 1100 0101 1010 1001
   decoded  00000000 00000000 00000000 00 1100 0101 1010 1001

frame_10k_100mv at ss_0c_1v08
-----------------------------

=================================  ==========================================================================================
Figure                             Value
=================================  ==========================================================================================
Corner                             ss_0c_1v08
Range                              10 kb/s, fast low
Amplitude at the detector          97.9 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
pwd_pct                            11.212
Worst pulse                        pulse 0, high, 1 chip from 100 us, preamble bit 0
pwd_pct of the wake pattern alone  1.264
CPU time                           36.7 min
Run folder                         build/signoff/uluwa_records.sim.frame_10k_100mv.ss_0c_1v08/spec/frame_10k_100mv/ss_0c_1v08
=================================  ==========================================================================================

::

   sent     00000000 00000000 00000000 00 1100 0101 1010 1001
   decoded  00000000 00000000 00000000 00 1100 0101 1010 1001

frame_10k_100mv at ff_70c_1v32
------------------------------

=================================  ============================================================================================
Figure                             Value
=================================  ============================================================================================
Corner                             ff_70c_1v32
Range                              10 kb/s, fast low
Amplitude at the detector          98.1 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
pwd_pct                            5.975
Worst pulse                        pulse 0, high, 1 chip from 100 us, preamble bit 0
pwd_pct of the wake pattern alone  3.994
CPU time                           37.3 min
Run folder                         build/signoff/uluwa_records.sim.frame_10k_100mv.ff_70c_1v32/spec/frame_10k_100mv/ff_70c_1v32
=================================  ============================================================================================

::

   sent     00000000 00000000 00000000 00 1100 0101 1010 1001
   decoded  00000000 00000000 00000000 00 1100 0101 1010 1001

frame_100k_100mv at tt_27c_1v20
-------------------------------

=================================  ==============================================================================================
Figure                             Value
=================================  ==============================================================================================
Corner                             tt_27c_1v20
Range                              100 kb/s, fast high
Amplitude at the detector          98.1 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
pwd_pct                            28.808
Worst pulse                        pulse 0, high, 1 chip from 10 us, preamble bit 0
pwd_pct of the wake pattern alone  4.535
CPU time                           7.2 min
Run folder                         build/signoff/uluwa_records.sim.frame_100k_100mv.tt_27c_1v20/spec/frame_100k_100mv/tt_27c_1v20
=================================  ==============================================================================================

::

   sent     00000000 00000000 00000000 00 1100 0101 1010 1001
   decoded  00000000 00000000 00000000 00 1100 0101 1010 1001

frame_100k_100mv at ss_0c_1v08
------------------------------

=================================  ============================================================================================
Figure                             Value
=================================  ============================================================================================
Corner                             ss_0c_1v08
Range                              100 kb/s, fast high
Amplitude at the detector          97.9 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
pwd_pct                            30.947
Worst pulse                        pulse 0, high, 1 chip from 10 us, preamble bit 0
pwd_pct of the wake pattern alone  2.911
CPU time                           7.1 min
Run folder                         build/signoff/uluwa_records.sim.frame_100k_100mv.ss_0c_1v08/spec/frame_100k_100mv/ss_0c_1v08
=================================  ============================================================================================

::

   sent     00000000 00000000 00000000 00 1100 0101 1010 1001
   decoded  00000000 00000000 00000000 00 1100 0101 1010 1001

frame_100k_100mv at ff_70c_1v32
-------------------------------

=================================  ==============================================================================================
Figure                             Value
=================================  ==============================================================================================
Corner                             ff_70c_1v32
Range                              100 kb/s, fast high
Amplitude at the detector          98.7 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
pwd_pct                            17.070
Worst pulse                        pulse 0, high, 1 chip from 10 us, preamble bit 0
pwd_pct of the wake pattern alone  10.363
CPU time                           7.0 min
Run folder                         build/signoff/uluwa_records.sim.frame_100k_100mv.ff_70c_1v32/spec/frame_100k_100mv/ff_70c_1v32
=================================  ==============================================================================================

::

   sent     00000000 00000000 00000000 00 1100 0101 1010 1001
   decoded  00000000 00000000 00000000 00 1100 0101 1010 1001
