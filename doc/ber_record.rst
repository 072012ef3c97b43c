Bit-error record
================

This record is written by ``make ber`` (doc/plots/ber_vs_amplitude.py, from
the ber.csv of each ``signoff sim signoff/records/uluwa_records.toml ber``
run). It comes from the envelope model, refitted at each corner from block
runs with the drawn preamp core extracted. Each range sends 2000 random bits
after 30 Manchester zeros that settle the averager. The preamp's input noise
is an estimate from ``.noise``, integrated over the model's bandwidth and
injected as a seeded ``trrandom`` source. Failures are listed as they came.


.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Peak (mV)
     - Bits
     - Bit errors
     - Invalid bits
     - BER
     - Noise (uV rms)
     - Seed
   * - tt_27c_1v20
     - 10k
     - 20
     - 2000
     - 2000
     - 2000
     - 1
     - 1071
     - 20281
   * - tt_27c_1v20
     - 10k
     - 25
     - 2000
     - 2000
     - 2000
     - 1
     - 1071
     - 20286
   * - tt_27c_1v20
     - 10k
     - 30
     - 2000
     - 2000
     - 2000
     - 1
     - 1071
     - 20291
   * - tt_27c_1v20
     - 10k
     - 35
     - 2000
     - 1941
     - 1941
     - 0.9705
     - 1071
     - 20296
   * - tt_27c_1v20
     - 10k
     - 40
     - 2000
     - 0
     - 0
     - 0
     - 1071
     - 20301
   * - tt_27c_1v20
     - 10k
     - 50
     - 2000
     - 0
     - 0
     - 0
     - 1071
     - 20311
   * - tt_27c_1v20
     - 10k
     - 70
     - 2000
     - 0
     - 0
     - 0
     - 1071
     - 20331
   * - tt_27c_1v20
     - 10k
     - 100
     - 2000
     - 0
     - 0
     - 0
     - 1071
     - 20361
   * - tt_27c_1v20
     - 10k
     - 200
     - 2000
     - 0
     - 0
     - 0
     - 1071
     - 20461
   * - tt_27c_1v20
     - 10k
     - 500
     - 2000
     - 0
     - 0
     - 0
     - 1071
     - 20761
   * - tt_27c_1v20
     - 100k
     - 20
     - 2000
     - 2000
     - 2000
     - 1
     - 844.8
     - 20281
   * - tt_27c_1v20
     - 100k
     - 25
     - 2000
     - 2000
     - 2000
     - 1
     - 844.8
     - 20286
   * - tt_27c_1v20
     - 100k
     - 30
     - 2000
     - 2000
     - 2000
     - 1
     - 844.8
     - 20291
   * - tt_27c_1v20
     - 100k
     - 35
     - 2000
     - 1472
     - 1472
     - 0.736
     - 844.8
     - 20296
   * - tt_27c_1v20
     - 100k
     - 40
     - 2000
     - 0
     - 0
     - 0
     - 844.8
     - 20301
   * - tt_27c_1v20
     - 100k
     - 50
     - 2000
     - 0
     - 0
     - 0
     - 844.8
     - 20311
   * - tt_27c_1v20
     - 100k
     - 70
     - 2000
     - 0
     - 0
     - 0
     - 844.8
     - 20331
   * - tt_27c_1v20
     - 100k
     - 100
     - 2000
     - 0
     - 0
     - 0
     - 844.8
     - 20361
   * - tt_27c_1v20
     - 100k
     - 200
     - 2000
     - 0
     - 0
     - 0
     - 844.8
     - 20461
   * - tt_27c_1v20
     - 100k
     - 500
     - 2000
     - 0
     - 0
     - 0
     - 844.8
     - 20761
   * - ss_0c_1v08
     - 10k
     - 20
     - 2000
     - 2000
     - 2000
     - 1
     - 1108
     - 20281
   * - ss_0c_1v08
     - 10k
     - 25
     - 2000
     - 2000
     - 2000
     - 1
     - 1108
     - 20286
   * - ss_0c_1v08
     - 10k
     - 30
     - 2000
     - 2000
     - 2000
     - 1
     - 1108
     - 20291
   * - ss_0c_1v08
     - 10k
     - 35
     - 2000
     - 0
     - 0
     - 0
     - 1108
     - 20296
   * - ss_0c_1v08
     - 10k
     - 40
     - 2000
     - 0
     - 0
     - 0
     - 1108
     - 20301
   * - ss_0c_1v08
     - 10k
     - 50
     - 2000
     - 0
     - 0
     - 0
     - 1108
     - 20311
   * - ss_0c_1v08
     - 10k
     - 70
     - 2000
     - 0
     - 0
     - 0
     - 1108
     - 20331
   * - ss_0c_1v08
     - 10k
     - 100
     - 2000
     - 0
     - 0
     - 0
     - 1108
     - 20361
   * - ss_0c_1v08
     - 10k
     - 200
     - 2000
     - 0
     - 0
     - 0
     - 1108
     - 20461
   * - ss_0c_1v08
     - 10k
     - 500
     - 2000
     - 0
     - 0
     - 0
     - 1108
     - 20761
   * - ss_0c_1v08
     - 100k
     - 20
     - 2000
     - 2000
     - 2000
     - 1
     - 792.7
     - 20281
   * - ss_0c_1v08
     - 100k
     - 25
     - 2000
     - 2000
     - 2000
     - 1
     - 792.7
     - 20286
   * - ss_0c_1v08
     - 100k
     - 30
     - 2000
     - 1472
     - 1472
     - 0.736
     - 792.7
     - 20291
   * - ss_0c_1v08
     - 100k
     - 35
     - 2000
     - 0
     - 0
     - 0
     - 792.7
     - 20296
   * - ss_0c_1v08
     - 100k
     - 40
     - 2000
     - 0
     - 0
     - 0
     - 792.7
     - 20301
   * - ss_0c_1v08
     - 100k
     - 50
     - 2000
     - 0
     - 0
     - 0
     - 792.7
     - 20311
   * - ss_0c_1v08
     - 100k
     - 70
     - 2000
     - 0
     - 0
     - 0
     - 792.7
     - 20331
   * - ss_0c_1v08
     - 100k
     - 100
     - 2000
     - 0
     - 0
     - 0
     - 792.7
     - 20361
   * - ss_0c_1v08
     - 100k
     - 200
     - 2000
     - 0
     - 0
     - 0
     - 792.7
     - 20461
   * - ss_0c_1v08
     - 100k
     - 500
     - 2000
     - 0
     - 0
     - 0
     - 792.7
     - 20761
   * - ff_70c_1v32
     - 10k
     - 20
     - 2000
     - 2000
     - 2000
     - 1
     - 1170
     - 20281
   * - ff_70c_1v32
     - 10k
     - 25
     - 2000
     - 2000
     - 2000
     - 1
     - 1170
     - 20286
   * - ff_70c_1v32
     - 10k
     - 30
     - 2000
     - 2000
     - 2000
     - 1
     - 1170
     - 20291
   * - ff_70c_1v32
     - 10k
     - 35
     - 2000
     - 2000
     - 2000
     - 1
     - 1170
     - 20296
   * - ff_70c_1v32
     - 10k
     - 40
     - 2000
     - 2000
     - 2000
     - 1
     - 1170
     - 20301
   * - ff_70c_1v32
     - 10k
     - 50
     - 2000
     - 49
     - 49
     - 0.0245
     - 1170
     - 20311
   * - ff_70c_1v32
     - 10k
     - 70
     - 2000
     - 0
     - 0
     - 0
     - 1170
     - 20331
   * - ff_70c_1v32
     - 10k
     - 100
     - 2000
     - 0
     - 0
     - 0
     - 1170
     - 20361
   * - ff_70c_1v32
     - 10k
     - 200
     - 2000
     - 0
     - 0
     - 0
     - 1170
     - 20461
   * - ff_70c_1v32
     - 10k
     - 500
     - 2000
     - 0
     - 0
     - 0
     - 1170
     - 20761
   * - ff_70c_1v32
     - 100k
     - 20
     - 2000
     - 2000
     - 2000
     - 1
     - 885.8
     - 20281
   * - ff_70c_1v32
     - 100k
     - 25
     - 2000
     - 2000
     - 2000
     - 1
     - 885.8
     - 20286
   * - ff_70c_1v32
     - 100k
     - 30
     - 2000
     - 2000
     - 2000
     - 1
     - 885.8
     - 20291
   * - ff_70c_1v32
     - 100k
     - 35
     - 2000
     - 2000
     - 2000
     - 1
     - 885.8
     - 20296
   * - ff_70c_1v32
     - 100k
     - 40
     - 2000
     - 2000
     - 2000
     - 1
     - 885.8
     - 20301
   * - ff_70c_1v32
     - 100k
     - 50
     - 2000
     - 2
     - 2
     - 0.001
     - 885.8
     - 20311
   * - ff_70c_1v32
     - 100k
     - 70
     - 2000
     - 0
     - 0
     - 0
     - 885.8
     - 20331
   * - ff_70c_1v32
     - 100k
     - 100
     - 2000
     - 0
     - 0
     - 0
     - 885.8
     - 20361
   * - ff_70c_1v32
     - 100k
     - 200
     - 2000
     - 0
     - 0
     - 0
     - 885.8
     - 20461
   * - ff_70c_1v32
     - 100k
     - 500
     - 2000
     - 0
     - 0
     - 0
     - 885.8
     - 20761
