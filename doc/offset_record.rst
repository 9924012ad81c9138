.. typed out by scripts/offset_record.py from the sample runs of make offset

Comparator mismatch record
==========================

Every figure comes from ``comparator_offset`` on the schematic netlists, one fixed-seed mismatch sample a run.
The offset is the input ``vinp - vinn`` at which the first decision after sampling changes, so it is referred to
the converter input through the DAC's top plates. The latch alone is a second ``latch`` in the same run, driven
through 100 kohm at the preamplifier's output common mode, with its own mismatch draw. Sigma is the sample
standard deviation.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - samples
     - 30
     - 30
     - 30
   * - offset at the converter input, mean (mV)
     - 0.146
     - 0.112
     - 0.231
   * - offset at the converter input, sigma (mV)
     - 0.787
     - 0.756
     - 0.844
   * - offset at the converter input, largest magnitude (mV)
     - 1.727
     - 1.680
     - 1.742
   * - latch alone, at its input, mean (mV)
     - -0.277
     - -0.453
     - -0.170
   * - latch alone, at its input, sigma (mV)
     - 1.625
     - 1.426
     - 2.420
   * - latch alone, at its input, largest magnitude (mV)
     - 3.604
     - 3.193
     - 6.182
   * - top-plate attenuation, mean
     - 0.7620
     - 0.8041
     - 0.7072

Samples
-------

.. list-table::
   :header-rows: 1

   * - Seed
     - tt, converter input (mV)
     - ss_cold, converter input (mV)
     - ff_hot, converter input (mV)
     - tt, latch alone (mV)
     - ss_cold, latch alone (mV)
     - ff_hot, latch alone (mV)
   * - 1
     - -0.898
     - -0.883
     - -0.914
     - 0.381
     - 1.143
     - -1.025
   * - 2
     - 0.008
     - 0.117
     - -0.133
     - -0.908
     - -1.670
     - -0.205
   * - 3
     - -0.383
     - -0.398
     - -0.305
     - 0.791
     - 0.732
     - 0.381
   * - 4
     - 1.711
     - 1.664
     - 1.742
     - 2.783
     - 0.557
     - 6.182
   * - 5
     - 0.039
     - 0.195
     - -0.211
     - 0.615
     - 1.260
     - -0.264
   * - 6
     - 1.289
     - 1.289
     - 1.461
     - 1.436
     - 0.439
     - 2.725
   * - 7
     - 0.695
     - 0.773
     - 0.664
     - 0.029
     - 0.205
     - -0.264
   * - 8
     - -0.242
     - -0.242
     - -0.195
     - -0.674
     - -1.025
     - -0.967
   * - 9
     - 1.133
     - 0.945
     - 1.508
     - 1.729
     - 0.850
     - 3.018
   * - 10
     - 0.133
     - 0.180
     - 0.211
     - -2.256
     - -1.846
     - -2.725
   * - 11
     - -0.633
     - -0.508
     - -0.695
     - -2.432
     - -3.193
     - -1.494
   * - 12
     - -0.898
     - -0.867
     - -1.008
     - 0.732
     - -0.732
     - 2.959
   * - 13
     - 0.555
     - 0.273
     - 1.023
     - 0.146
     - 0.381
     - -0.498
   * - 14
     - 0.742
     - 0.633
     - 0.945
     - -0.088
     - -1.143
     - 1.787
   * - 15
     - 0.023
     - -0.023
     - 0.086
     - -2.139
     - -2.666
     - -1.553
   * - 16
     - -1.180
     - -1.117
     - -1.148
     - -0.439
     - 0.732
     - -2.139
   * - 17
     - -0.695
     - -0.555
     - -0.898
     - -0.088
     - -0.557
     - 0.381
   * - 18
     - 0.242
     - 0.242
     - 0.305
     - -0.439
     - -0.967
     - 0.498
   * - 19
     - 0.695
     - 0.555
     - 0.914
     - -1.260
     - -1.025
     - -1.143
   * - 20
     - 0.477
     - 0.273
     - 0.727
     - 1.084
     - 0.029
     - 2.490
   * - 21
     - 0.398
     - 0.195
     - 0.664
     - 1.260
     - 1.201
     - 1.377
   * - 22
     - 0.555
     - 0.398
     - 0.961
     - -0.029
     - -0.322
     - -0.029
   * - 23
     - -0.180
     - -0.242
     - -0.211
     - -3.604
     - -2.666
     - -5.068
   * - 24
     - -1.117
     - -1.242
     - -0.852
     - 0.264
     - 0.264
     - 0.029
   * - 25
     - 1.727
     - 1.680
     - 1.617
     - -1.260
     - -1.025
     - -1.787
   * - 26
     - 1.008
     - 1.008
     - 0.992
     - -2.959
     - -2.432
     - -4.014
   * - 27
     - -0.070
     - -0.086
     - 0.055
     - -1.201
     - -0.439
     - -2.432
   * - 28
     - -0.805
     - -0.883
     - -0.648
     - -0.088
     - 0.029
     - -0.381
   * - 29
     - -0.211
     - -0.180
     - -0.086
     - 3.135
     - 2.900
     - 2.959
   * - 30
     - 0.273
     - 0.180
     - 0.352
     - -2.842
     - -2.607
     - -3.896
