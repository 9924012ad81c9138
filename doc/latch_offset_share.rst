Latch share of the offset
=========================

The plan (Budgets) holds the latch's own offset, divided by the preamplifier's gain, below a third of the comparator's total offset at the converter input. The first comparator mismatch record missed that at ff_hot, where the latch alone had a sigma of 2.42 mV at its input, 0.305 mV at the converter input, against a total of 0.844 mV (36%).

The latch's offset was split by device at ff_hot, tt and ss_cold by moving the gate of one device at a time by 10 mV and finding the new threshold of the latch alone (hand runs, not kept). The input pair moves the threshold by the full 10 mV at every corner. At ff_hot the cross-coupled pfets of 2 um by 0.15 um moved it by 1.5 mV, and with their threshold sigma of about 10.7 mV they carried more of the latch's variance than the input pair. At ss_cold they moved it by less than 0.1 mV, because the pfets take part in the regeneration only late there. Pfets of 4 um by 0.3 um moved it by 1.0 mV at ff_hot with about half the threshold sigma.

The pfets are now 4 um by 0.3 um. In 30 samples of the latch alone on its own clock buffer (hand runs, not kept), its sigma at ff_hot fell from 3.35 mV to 2.53 mV, and at tt and ss_cold it changed by less than the sampling error. Wider pfets of the same length did not help (3.12 mV), because most of their mismatch comes with the short channel. The other cures cost more. A 12 um by 1 um input pair cut the latch's sigma at ff_hot to 2.0 mV but loads the preamplifier in precharge, and took its settling at ss, 105 C and 1.62 V from 30.4 ns to 36.3 ns against 31 ns. Cross-coupled nfets of 0.5 um length gained another 2% and slowed the latch's resolution at ss_cold from 2.9 ns to 4.0 ns.

PAIRED_RESULT
