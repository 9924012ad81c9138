Latch share of the offset
=========================

The plan (Budgets) holds the latch's own offset, divided by the preamplifier's gain, below a third of the comparator's total offset at the converter input. The first comparator mismatch record missed that at ff_hot, where the latch alone had a sigma of 2.42 mV at its input, 0.305 mV at the converter input, against a total of 0.844 mV (36%).

The latch's offset was split by device at ff_hot, tt and ss_cold by moving the gate of one device at a time by 10 mV and finding the new threshold of the latch alone (hand runs, not kept). The input pair moves the threshold by the full 10 mV at every corner. At ff_hot the cross-coupled pfets of 2 um by 0.15 um moved it by 1.5 mV, and with their threshold sigma of about 10.7 mV they carried more of the latch's variance than the input pair. At ss_cold they moved it by less than 0.1 mV, because the pfets take part in the regeneration only late there. Pfets of 4 um by 0.3 um moved it by 1.0 mV at ff_hot with about half the threshold sigma.

The pfets are now 4 um by 0.3 um. In 30 samples of the latch alone on its own clock buffer (hand runs, not kept), its sigma at ff_hot fell from 3.35 mV to 2.53 mV, and at tt and ss_cold it changed by less than the sampling error. Wider pfets of the same length did not help (3.12 mV), because most of their mismatch comes with the short channel. The other cures cost more. A 12 um by 1 um input pair cut the latch's sigma at ff_hot to 2.0 mV but loads the preamplifier in precharge, and took its settling at ss, 105 C and 1.62 V from 30.4 ns to 36.3 ns against 31 ns. Cross-coupled nfets of 0.5 um length gained another 2% and slowed the latch's resolution at ss_cold from 2.9 ns to 4.0 ns.

``make offset`` with the pfets of 4 um by 0.3 um, the sampler with its gate drivers and ``cdac`` as drawn and extracted gives the record in the Comparator mismatch record. The gain of each corner is the low-frequency gain of the ``preamp`` bench without mismatch (``signoff sim signoff/sar_adc.toml preamp --corner tt,ss_cold,ff_hot --samples 0``), which is the same with either latch, because the latch is in precharge there. The attenuation is the record's mean.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - offset sigma at the converter input (mV)
     - 1.048
     - 0.965
     - 1.139
   * - a third of it (mV)
     - 0.349
     - 0.322
     - 0.380
   * - latch alone, sigma at its input (mV)
     - 2.584
     - 2.395
     - 2.557
   * - preamplifier gain (dB, V/V)
     - 21.16, 11.42
     - 21.45, 11.81
     - 21.00, 11.22
   * - top-plate attenuation
     - 0.7090
     - 0.7558
     - 0.6517
   * - latch share, sigma / (gain x attenuation) (mV)
     - 0.319
     - 0.268
     - 0.350
   * - latch share of the total
     - 30.5%
     - 27.7%
     - 30.7%

The latch's share is below a third of the total at every corner, by about 3% of the total at tt and ff_hot. An earlier run of the same record took ``cdac`` as its unwired schematic, with an attenuation of 0.7730, 0.8134 and 0.7198, and read a total of 0.842, 0.771 and 0.942 mV, a latch sigma of 2.017, 1.905 and 2.221 mV and a share of 27%, 26% and 29%. Against the first record it cannot be read sample by sample: the sampler's four new devices move the fixed-seed draws of every device after them, and the first record's DAC schematic still carried 25 fF of estimated wiring on each top plate. That earlier run repeated with the pfets back at 2 um by 0.15 um (a copy of the tree, 66 CPU-minutes on two cores, not kept) pairs every sample. It read a total of 0.841, 0.768 and 0.974 mV and a latch sigma of 2.290, 1.905 and 3.009 mV, a latch share of 31%, 26% and 38% by the same gains and attenuations. The pfets of 4 um by 0.3 um therefore cut the latch's sigma by 12% at tt and 26% at ff_hot, leave ss_cold unchanged, and take the total at ff_hot from 0.974 mV to 0.942 mV. They cost resolution: 0.1 mV at the converter input resolves in 2.99 ns at ss_cold against 1.75 ns (see Comparator, Results).
