vcm at wake-up
==============

With the top plates on ``vcm`` from power-down to the first track, ``bias_startup`` read a ``settle_us`` of 1.33 us at ss_cold against the 1.0 us limit, and 0.82 us at tt. The core was running 0.3 us after the release, but two mirror units, 2.1 uA at ss_cold, needed about 1.4 us to charge the plates and the preamplifier's inputs, about 3.6 pF, to ``vcm``. The preamplifier's tail carries no current until its inputs rise, and in the converter the first sampling instant comes 1.38 us after the release.

The output now sources six units, and ``settle_us`` is 0.52 us, 0.62 us and 0.48 us at tt, ss_cold and ff_hot. The four extra units cost about 10 uW at tt, taken from the reserve.
