Wake frame record
=================

We run the whole receiver chain on transistors through one complete wake
frame, starting from quiet with the averager at its quiet level. The frame
holds 2 quiet lead chips, 26 preamble bits (Manchester zeros), the wake
pattern 0xC5A9 sent MSB first, and 1 quiet tail chip, at 100 mV and at 0.5 V
peak at the detector. Each bench of signoff/records/uluwa_records.toml runs
at the three main corners. The pattern pwd_pct of every run must stay within
the 10% limit of the pulse-width rows, and we aim at 8%.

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
- Glitches are the dout edges from the first expected edge on that match
  no expected edge. A short glitch between two chip centres changes
  neither the half-bit errors nor pwd_pct, so it shows only here.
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

================  ===========  =========  ===============  ==========  ========  =======  ===============  ========
Bench             Corner       Amplitude  Half-bit errors  Bit errors  Glitches  pwd_pct  Pattern pwd_pct  CPU time
================  ===========  =========  ===============  ==========  ========  =======  ===============  ========
frame_10k_100mv   tt_27c_1v20  98.0 mV    0                0           0         8.722    0.673            40.9 min
frame_10k_100mv   ss_0c_1v08   98.0 mV    0                0           0         8.165    0.417            40.7 min
frame_10k_100mv   ff_70c_1v32  98.1 mV    0                0           0         6.271    2.769            42.0 min
frame_100k_100mv  tt_27c_1v20  97.8 mV    0                0           0         22.806   5.993            7.1 min
frame_100k_100mv  ss_0c_1v08   97.7 mV    0                0           0         22.212   5.139            7.1 min
frame_100k_100mv  ff_70c_1v32  98.4 mV    0                0           0         17.589   8.134            7.1 min
frame_10k_500mv   tt_27c_1v20  515.6 mV   0                0           0         16.135   3.185            42.6 min
frame_10k_500mv   ss_0c_1v08   514.3 mV   0                0           0         20.985   5.386            42.9 min
frame_10k_500mv   ff_70c_1v32  516.6 mV   0                0           0         8.029    1.622            42.9 min
frame_100k_500mv  tt_27c_1v20  513.6 mV   0                0           0         31.612   6.544            7.5 min
frame_100k_500mv  ss_0c_1v08   514.0 mV   0                0           0         35.760   8.335            7.6 min
frame_100k_500mv  ff_70c_1v32  514.3 mV   0                0           0         27.992   5.408            7.3 min
================  ===========  =========  ===============  ==========  ========  =======  ===============  ========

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
Glitches                           0
pwd_pct                            8.722
Worst pulse                        pulse 0, high, 1 chip from 100 us, preamble bit 0
pwd_pct of the wake pattern alone  0.673
CPU time                           40.9 min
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
Amplitude at the detector          98.0 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
Glitches                           0
pwd_pct                            8.165
Worst pulse                        pulse 0, high, 1 chip from 100 us, preamble bit 0
pwd_pct of the wake pattern alone  0.417
CPU time                           40.7 min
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
Glitches                           0
pwd_pct                            6.271
Worst pulse                        pulse 0, high, 1 chip from 100 us, preamble bit 0
pwd_pct of the wake pattern alone  2.769
CPU time                           42.0 min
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
Amplitude at the detector          97.8 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
Glitches                           0
pwd_pct                            22.806
Worst pulse                        pulse 0, high, 1 chip from 10 us, preamble bit 0
pwd_pct of the wake pattern alone  5.993
CPU time                           7.1 min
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
Amplitude at the detector          97.7 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
Glitches                           0
pwd_pct                            22.212
Worst pulse                        pulse 0, high, 1 chip from 10 us, preamble bit 0
pwd_pct of the wake pattern alone  5.139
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
Amplitude at the detector          98.4 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
Glitches                           0
pwd_pct                            17.589
Worst pulse                        pulse 0, high, 1 chip from 10 us, preamble bit 0
pwd_pct of the wake pattern alone  8.134
CPU time                           7.1 min
Run folder                         build/signoff/uluwa_records.sim.frame_100k_100mv.ff_70c_1v32/spec/frame_100k_100mv/ff_70c_1v32
=================================  ==============================================================================================

::

   sent     00000000 00000000 00000000 00 1100 0101 1010 1001
   decoded  00000000 00000000 00000000 00 1100 0101 1010 1001

frame_10k_500mv at tt_27c_1v20
------------------------------

=================================  ============================================================================================
Figure                             Value
=================================  ============================================================================================
Corner                             tt_27c_1v20
Range                              10 kb/s, fast low
Amplitude at the detector          515.6 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
Glitches                           0
pwd_pct                            16.135
Worst pulse                        pulse 0, high, 1 chip from 100 us, preamble bit 0
pwd_pct of the wake pattern alone  3.185
CPU time                           42.6 min
Run folder                         build/signoff/uluwa_records.sim.frame_10k_500mv.tt_27c_1v20/spec/frame_10k_500mv/tt_27c_1v20
=================================  ============================================================================================

::

   sent     00000000 00000000 00000000 00 1100 0101 1010 1001
   decoded  00000000 00000000 00000000 00 1100 0101 1010 1001

frame_10k_500mv at ss_0c_1v08
-----------------------------

=================================  ==========================================================================================
Figure                             Value
=================================  ==========================================================================================
Corner                             ss_0c_1v08
Range                              10 kb/s, fast low
Amplitude at the detector          514.3 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
Glitches                           0
pwd_pct                            20.985
Worst pulse                        pulse 0, high, 1 chip from 100 us, preamble bit 0
pwd_pct of the wake pattern alone  5.386
CPU time                           42.9 min
Run folder                         build/signoff/uluwa_records.sim.frame_10k_500mv.ss_0c_1v08/spec/frame_10k_500mv/ss_0c_1v08
=================================  ==========================================================================================

::

   sent     00000000 00000000 00000000 00 1100 0101 1010 1001
   decoded  00000000 00000000 00000000 00 1100 0101 1010 1001

frame_10k_500mv at ff_70c_1v32
------------------------------

=================================  ============================================================================================
Figure                             Value
=================================  ============================================================================================
Corner                             ff_70c_1v32
Range                              10 kb/s, fast low
Amplitude at the detector          516.6 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
Glitches                           0
pwd_pct                            8.029
Worst pulse                        pulse 0, high, 1 chip from 100 us, preamble bit 0
pwd_pct of the wake pattern alone  1.622
CPU time                           42.9 min
Run folder                         build/signoff/uluwa_records.sim.frame_10k_500mv.ff_70c_1v32/spec/frame_10k_500mv/ff_70c_1v32
=================================  ============================================================================================

::

   sent     00000000 00000000 00000000 00 1100 0101 1010 1001
   decoded  00000000 00000000 00000000 00 1100 0101 1010 1001

frame_100k_500mv at tt_27c_1v20
-------------------------------

=================================  ==============================================================================================
Figure                             Value
=================================  ==============================================================================================
Corner                             tt_27c_1v20
Range                              100 kb/s, fast high
Amplitude at the detector          513.6 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
Glitches                           0
pwd_pct                            31.612
Worst pulse                        pulse 0, high, 1 chip from 10 us, preamble bit 0
pwd_pct of the wake pattern alone  6.544
CPU time                           7.5 min
Run folder                         build/signoff/uluwa_records.sim.frame_100k_500mv.tt_27c_1v20/spec/frame_100k_500mv/tt_27c_1v20
=================================  ==============================================================================================

::

   sent     00000000 00000000 00000000 00 1100 0101 1010 1001
   decoded  00000000 00000000 00000000 00 1100 0101 1010 1001

frame_100k_500mv at ss_0c_1v08
------------------------------

=================================  ============================================================================================
Figure                             Value
=================================  ============================================================================================
Corner                             ss_0c_1v08
Range                              100 kb/s, fast high
Amplitude at the detector          514.0 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
Glitches                           0
pwd_pct                            35.760
Worst pulse                        pulse 0, high, 1 chip from 10 us, preamble bit 0
pwd_pct of the wake pattern alone  8.335
CPU time                           7.6 min
Run folder                         build/signoff/uluwa_records.sim.frame_100k_500mv.ss_0c_1v08/spec/frame_100k_500mv/ss_0c_1v08
=================================  ============================================================================================

::

   sent     00000000 00000000 00000000 00 1100 0101 1010 1001
   decoded  00000000 00000000 00000000 00 1100 0101 1010 1001

frame_100k_500mv at ff_70c_1v32
-------------------------------

=================================  ==============================================================================================
Figure                             Value
=================================  ==============================================================================================
Corner                             ff_70c_1v32
Range                              100 kb/s, fast high
Amplitude at the detector          514.3 mV
Status                             recovered
Half-bit errors                    0
Bit errors                         0 of 42
Invalid bits                       0
Glitches                           0
pwd_pct                            27.992
Worst pulse                        pulse 0, high, 1 chip from 10 us, preamble bit 0
pwd_pct of the wake pattern alone  5.408
CPU time                           7.3 min
Run folder                         build/signoff/uluwa_records.sim.frame_100k_500mv.ff_70c_1v32/spec/frame_100k_500mv/ff_70c_1v32
=================================  ==============================================================================================

::

   sent     00000000 00000000 00000000 00 1100 0101 1010 1001
   decoded  00000000 00000000 00000000 00 1100 0101 1010 1001
