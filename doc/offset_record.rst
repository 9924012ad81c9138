.. typed out by scripts/offset_record.py from the sample runs of make offset

Comparator mismatch record
==========================

Every figure comes from ``comparator_offset`` with ``cdac`` extracted from its layout and the other blocks as schematics, one fixed-seed mismatch sample a run.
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
     - -0.008
     - -0.024
     - -0.007
   * - offset at the converter input, sigma (mV)
     - 1.048
     - 0.965
     - 1.139
   * - offset at the converter input, largest magnitude (mV)
     - 2.273
     - 2.055
     - 2.523
   * - latch alone, at its input, mean (mV)
     - -0.227
     - -0.176
     - -0.305
   * - latch alone, at its input, sigma (mV)
     - 2.584
     - 2.395
     - 2.557
   * - latch alone, at its input, largest magnitude (mV)
     - 6.240
     - 5.771
     - 5.771
   * - top-plate attenuation, mean
     - 0.7090
     - 0.7558
     - 0.6517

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
     - -0.352
     - -0.398
     - -0.445
     - 0.439
     - 0.908
     - -0.029
   * - 2
     - -1.008
     - -1.055
     - -0.977
     - 0.850
     - 1.025
     - 0.381
   * - 3
     - -0.617
     - -0.570
     - -0.602
     - -0.557
     - -0.439
     - -0.850
   * - 4
     - 0.492
     - 0.555
     - 0.367
     - -0.264
     - -0.439
     - -0.674
   * - 5
     - -0.117
     - -0.195
     - -0.023
     - 1.201
     - 0.967
     - 0.557
   * - 6
     - 0.914
     - 0.836
     - 0.992
     - -4.600
     - -4.541
     - -4.482
   * - 7
     - 1.820
     - 1.805
     - 1.945
     - 1.377
     - 1.025
     - 1.963
   * - 8
     - 1.148
     - 1.023
     - 1.055
     - -1.729
     - -1.494
     - -2.549
   * - 9
     - -0.477
     - -0.523
     - -0.414
     - 0.498
     - 0.674
     - -0.322
   * - 10
     - -0.586
     - -0.586
     - -0.555
     - -0.615
     - -0.439
     - -0.967
   * - 11
     - 0.883
     - 0.820
     - 0.852
     - -1.318
     - -1.143
     - -1.084
   * - 12
     - 0.508
     - 0.305
     - 0.602
     - 6.240
     - 5.771
     - 5.771
   * - 13
     - -0.570
     - -0.508
     - -0.617
     - -0.908
     - -0.732
     - -0.381
   * - 14
     - 0.836
     - 0.742
     - 0.945
     - -5.361
     - -4.717
     - -5.068
   * - 15
     - -1.227
     - -1.086
     - -1.602
     - 2.373
     - 2.256
     - 1.846
   * - 16
     - -0.664
     - -0.617
     - -0.773
     - -2.021
     - -1.904
     - -2.783
   * - 17
     - 0.867
     - 0.836
     - 0.961
     - -2.490
     - -2.256
     - -2.256
   * - 18
     - -1.680
     - -1.508
     - -1.883
     - -5.537
     - -4.893
     - -5.537
   * - 19
     - 0.414
     - 0.320
     - 0.430
     - 1.611
     - 1.494
     - 2.373
   * - 20
     - -1.680
     - -1.492
     - -1.836
     - 0.205
     - 0.381
     - -1.143
   * - 21
     - -0.602
     - -0.680
     - -0.523
     - 0.029
     - 0.029
     - -0.029
   * - 22
     - 0.336
     - 0.414
     - 0.398
     - 2.373
     - 2.373
     - 2.725
   * - 23
     - 0.961
     - 0.758
     - 1.195
     - 0.088
     - -0.205
     - 0.264
   * - 24
     - -0.930
     - -0.836
     - -0.867
     - -2.490
     - -1.963
     - -1.729
   * - 25
     - 0.055
     - -0.102
     - 0.086
     - 2.080
     - 1.729
     - 2.549
   * - 26
     - 1.539
     - 1.461
     - 1.602
     - 1.025
     - 1.025
     - 0.674
   * - 27
     - -0.383
     - -0.367
     - -0.492
     - 2.256
     - 1.729
     - 3.193
   * - 28
     - 2.273
     - 2.055
     - 2.523
     - -1.084
     - -1.377
     - -1.436
   * - 29
     - -0.633
     - -0.648
     - -0.586
     - -3.604
     - -3.486
     - -2.842
   * - 30
     - -1.773
     - -1.477
     - -1.977
     - 3.135
     - 3.369
     - 2.725
