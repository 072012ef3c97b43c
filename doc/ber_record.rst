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
     - 1181
     - 20281
   * - tt_27c_1v20
     - 10k
     - 25
     - 2000
     - 2000
     - 2000
     - 1
     - 1181
     - 20286
   * - tt_27c_1v20
     - 10k
     - 30
     - 2000
     - 2000
     - 2000
     - 1
     - 1181
     - 20291
   * - tt_27c_1v20
     - 10k
     - 35
     - 2000
     - 2000
     - 2000
     - 1
     - 1181
     - 20296
   * - tt_27c_1v20
     - 10k
     - 40
     - 2000
     - 0
     - 0
     - 0
     - 1181
     - 20301
   * - tt_27c_1v20
     - 10k
     - 50
     - 2000
     - 0
     - 0
     - 0
     - 1181
     - 20311
   * - tt_27c_1v20
     - 10k
     - 70
     - 2000
     - 0
     - 0
     - 0
     - 1181
     - 20331
   * - tt_27c_1v20
     - 10k
     - 100
     - 2000
     - 0
     - 0
     - 0
     - 1181
     - 20361
   * - tt_27c_1v20
     - 10k
     - 200
     - 2000
     - 0
     - 0
     - 0
     - 1181
     - 20461
   * - tt_27c_1v20
     - 10k
     - 500
     - 2000
     - 0
     - 0
     - 0
     - 1181
     - 20761
   * - tt_27c_1v20
     - 100k
     - 20
     - 2000
     - 2000
     - 2000
     - 1
     - 861.4
     - 20281
   * - tt_27c_1v20
     - 100k
     - 25
     - 2000
     - 2000
     - 2000
     - 1
     - 861.4
     - 20286
   * - tt_27c_1v20
     - 100k
     - 30
     - 2000
     - 2000
     - 2000
     - 1
     - 861.4
     - 20291
   * - tt_27c_1v20
     - 100k
     - 35
     - 2000
     - 1985
     - 1985
     - 0.9925
     - 861.4
     - 20296
   * - tt_27c_1v20
     - 100k
     - 40
     - 2000
     - 0
     - 0
     - 0
     - 861.4
     - 20301
   * - tt_27c_1v20
     - 100k
     - 50
     - 2000
     - 0
     - 0
     - 0
     - 861.4
     - 20311
   * - tt_27c_1v20
     - 100k
     - 70
     - 2000
     - 0
     - 0
     - 0
     - 861.4
     - 20331
   * - tt_27c_1v20
     - 100k
     - 100
     - 2000
     - 0
     - 0
     - 0
     - 861.4
     - 20361
   * - tt_27c_1v20
     - 100k
     - 200
     - 2000
     - 0
     - 0
     - 0
     - 861.4
     - 20461
   * - tt_27c_1v20
     - 100k
     - 500
     - 2000
     - 0
     - 0
     - 0
     - 861.4
     - 20761
   * - ss_0c_1v08
     - 10k
     - 20
     - 2000
     - 2000
     - 2000
     - 1
     - 1077
     - 20281
   * - ss_0c_1v08
     - 10k
     - 25
     - 2000
     - 2000
     - 2000
     - 1
     - 1077
     - 20286
   * - ss_0c_1v08
     - 10k
     - 30
     - 2000
     - 2000
     - 2000
     - 1
     - 1077
     - 20291
   * - ss_0c_1v08
     - 10k
     - 35
     - 2000
     - 1762
     - 1762
     - 0.881
     - 1077
     - 20296
   * - ss_0c_1v08
     - 10k
     - 40
     - 2000
     - 0
     - 0
     - 0
     - 1077
     - 20301
   * - ss_0c_1v08
     - 10k
     - 50
     - 2000
     - 0
     - 0
     - 0
     - 1077
     - 20311
   * - ss_0c_1v08
     - 10k
     - 70
     - 2000
     - 0
     - 0
     - 0
     - 1077
     - 20331
   * - ss_0c_1v08
     - 10k
     - 100
     - 2000
     - 0
     - 0
     - 0
     - 1077
     - 20361
   * - ss_0c_1v08
     - 10k
     - 200
     - 2000
     - 0
     - 0
     - 0
     - 1077
     - 20461
   * - ss_0c_1v08
     - 10k
     - 500
     - 2000
     - 0
     - 0
     - 0
     - 1077
     - 20761
   * - ss_0c_1v08
     - 100k
     - 20
     - 2000
     - 2000
     - 2000
     - 1
     - 810.2
     - 20281
   * - ss_0c_1v08
     - 100k
     - 25
     - 2000
     - 2000
     - 2000
     - 1
     - 810.2
     - 20286
   * - ss_0c_1v08
     - 100k
     - 30
     - 2000
     - 2000
     - 2000
     - 1
     - 810.2
     - 20291
   * - ss_0c_1v08
     - 100k
     - 35
     - 2000
     - 2000
     - 2000
     - 1
     - 810.2
     - 20296
   * - ss_0c_1v08
     - 100k
     - 40
     - 2000
     - 0
     - 0
     - 0
     - 810.2
     - 20301
   * - ss_0c_1v08
     - 100k
     - 50
     - 2000
     - 0
     - 0
     - 0
     - 810.2
     - 20311
   * - ss_0c_1v08
     - 100k
     - 70
     - 2000
     - 0
     - 0
     - 0
     - 810.2
     - 20331
   * - ss_0c_1v08
     - 100k
     - 100
     - 2000
     - 0
     - 0
     - 0
     - 810.2
     - 20361
   * - ss_0c_1v08
     - 100k
     - 200
     - 2000
     - 0
     - 0
     - 0
     - 810.2
     - 20461
   * - ss_0c_1v08
     - 100k
     - 500
     - 2000
     - 0
     - 0
     - 0
     - 810.2
     - 20761
   * - ff_70c_1v32
     - 10k
     - 20
     - 2000
     - 2000
     - 2000
     - 1
     - 1298
     - 20281
   * - ff_70c_1v32
     - 10k
     - 25
     - 2000
     - 2000
     - 2000
     - 1
     - 1298
     - 20286
   * - ff_70c_1v32
     - 10k
     - 30
     - 2000
     - 2000
     - 2000
     - 1
     - 1298
     - 20291
   * - ff_70c_1v32
     - 10k
     - 35
     - 2000
     - 2000
     - 2000
     - 1
     - 1298
     - 20296
   * - ff_70c_1v32
     - 10k
     - 40
     - 2000
     - 2000
     - 2000
     - 1
     - 1298
     - 20301
   * - ff_70c_1v32
     - 10k
     - 50
     - 2000
     - 0
     - 0
     - 0
     - 1298
     - 20311
   * - ff_70c_1v32
     - 10k
     - 70
     - 2000
     - 0
     - 0
     - 0
     - 1298
     - 20331
   * - ff_70c_1v32
     - 10k
     - 100
     - 2000
     - 0
     - 0
     - 0
     - 1298
     - 20361
   * - ff_70c_1v32
     - 10k
     - 200
     - 2000
     - 0
     - 0
     - 0
     - 1298
     - 20461
   * - ff_70c_1v32
     - 10k
     - 500
     - 2000
     - 0
     - 0
     - 0
     - 1298
     - 20761
   * - ff_70c_1v32
     - 100k
     - 20
     - 2000
     - 2000
     - 2000
     - 1
     - 899.8
     - 20281
   * - ff_70c_1v32
     - 100k
     - 25
     - 2000
     - 2000
     - 2000
     - 1
     - 899.8
     - 20286
   * - ff_70c_1v32
     - 100k
     - 30
     - 2000
     - 2000
     - 2000
     - 1
     - 899.8
     - 20291
   * - ff_70c_1v32
     - 100k
     - 35
     - 2000
     - 2000
     - 2000
     - 1
     - 899.8
     - 20296
   * - ff_70c_1v32
     - 100k
     - 40
     - 2000
     - 1588
     - 1588
     - 0.794
     - 899.8
     - 20301
   * - ff_70c_1v32
     - 100k
     - 50
     - 2000
     - 0
     - 0
     - 0
     - 899.8
     - 20311
   * - ff_70c_1v32
     - 100k
     - 70
     - 2000
     - 0
     - 0
     - 0
     - 899.8
     - 20331
   * - ff_70c_1v32
     - 100k
     - 100
     - 2000
     - 0
     - 0
     - 0
     - 899.8
     - 20361
   * - ff_70c_1v32
     - 100k
     - 200
     - 2000
     - 0
     - 0
     - 0
     - 899.8
     - 20461
   * - ff_70c_1v32
     - 100k
     - 500
     - 2000
     - 0
     - 0
     - 0
     - 899.8
     - 20761
