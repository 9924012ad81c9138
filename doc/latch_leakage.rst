Latch leakage in power-down
===========================

The first ``pd_current`` run at ff_hot read 307 nA against the specification's 200 nA. A split of the ``avdd`` current by block put 355 nA in the latch and under 1 nA in the bias, sampler and DAC together. Inside the latch, the two off pfets on the low output of the set-reset latch leaked 116 nA each, and the StrongARM tail switch leaked 123 nA, all minimum-length pfet_01v8 with about 2 V across them at 105 C.

The tail switch is now 8/0.5 um and the four set-reset pfets 1/0.5 um. The same bench then read 1.1 nA (``pd_current``, ff_hot, schematic), and the comparator still resolves in 4.0 ns at ss_cold (``comparator_offset``).
