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
     - -0.148
     - -0.156
     - -0.138
   * - offset at the converter input, sigma (mV)
     - 0.842
     - 0.771
     - 0.942
   * - offset at the converter input, largest magnitude (mV)
     - 1.977
     - 1.695
     - 2.195
   * - latch alone, at its input, mean (mV)
     - 0.139
     - 0.109
     - 0.090
   * - latch alone, at its input, sigma (mV)
     - 2.017
     - 1.905
     - 2.221
   * - latch alone, at its input, largest magnitude (mV)
     - 4.541
     - 3.838
     - 4.658
   * - top-plate attenuation, mean
     - 0.7730
     - 0.8134
     - 0.7198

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
     - -0.773
     - -0.805
     - -0.711
     - -0.264
     - -0.674
     - 0.264
   * - 2
     - -0.148
     - -0.117
     - -0.195
     - 0.557
     - 0.732
     - 0.205
   * - 3
     - -0.805
     - -0.805
     - -0.977
     - 0.264
     - -0.146
     - 0.615
   * - 4
     - 1.242
     - 1.148
     - 1.492
     - 3.604
     - 3.369
     - 4.131
   * - 5
     - -1.039
     - -0.977
     - -1.055
     - -0.908
     - -1.025
     - -0.498
   * - 6
     - -1.008
     - -0.883
     - -1.211
     - -4.541
     - -3.838
     - -4.658
   * - 7
     - -1.430
     - -1.195
     - -1.664
     - 0.850
     - 0.615
     - 0.732
   * - 8
     - 0.414
     - 0.383
     - 0.477
     - 1.436
     - 0.850
     - 1.670
   * - 9
     - 0.086
     - 0.070
     - 0.102
     - 0.029
     - 0.264
     - -0.146
   * - 10
     - 1.977
     - 1.695
     - 2.195
     - -3.193
     - -2.783
     - -4.189
   * - 11
     - -1.445
     - -1.430
     - -1.508
     - -1.611
     - -1.436
     - -2.080
   * - 12
     - -0.211
     - -0.070
     - -0.414
     - 1.318
     - 1.318
     - 1.377
   * - 13
     - 0.789
     - 0.695
     - 0.867
     - 1.963
     - 1.611
     - 2.549
   * - 14
     - 0.602
     - 0.602
     - 0.711
     - -3.252
     - -3.135
     - -3.193
   * - 15
     - -0.008
     - 0.023
     - -0.070
     - -0.908
     - -0.674
     - -1.846
   * - 16
     - -0.352
     - -0.336
     - -0.398
     - -2.080
     - -2.549
     - -1.494
   * - 17
     - -0.164
     - -0.242
     - -0.086
     - -1.201
     - -0.967
     - -1.670
   * - 18
     - -0.086
     - -0.133
     - -0.102
     - 0.264
     - 0.205
     - -0.498
   * - 19
     - -0.195
     - -0.398
     - -0.164
     - 0.498
     - 0.264
     - 0.498
   * - 20
     - -0.945
     - -0.773
     - -1.164
     - -0.674
     - -0.908
     - -0.205
   * - 21
     - -0.273
     - -0.227
     - -0.242
     - 3.662
     - 3.662
     - 3.721
   * - 22
     - -0.664
     - -0.664
     - -0.727
     - 2.666
     - 2.607
     - 2.783
   * - 23
     - 1.148
     - 0.961
     - 1.445
     - -0.205
     - -0.088
     - -0.557
   * - 24
     - 0.930
     - 0.836
     - 0.867
     - 0.791
     - 0.967
     - 0.439
   * - 25
     - 0.211
     - 0.195
     - 0.445
     - 2.900
     - 2.783
     - 2.783
   * - 26
     - -0.617
     - -0.664
     - -0.445
     - -1.787
     - -1.670
     - -2.139
   * - 27
     - -0.258
     - -0.227
     - -0.258
     - 1.436
     - 1.260
     - 1.787
   * - 28
     - -1.398
     - -1.258
     - -1.492
     - 2.725
     - 2.725
     - 2.900
   * - 29
     - -0.664
     - -0.789
     - -0.555
     - 0.967
     - 1.143
     - 1.260
   * - 30
     - 0.633
     - 0.695
     - 0.711
     - -1.143
     - -1.201
     - -1.846
