Latch memory
============

The first latch drove a NOR set-reset latch straight from ``oa`` and ``ob``. The Miller capacitance of each NOR gate depends on the state that the latch holds, so the StrongARM's outputs started each evaluation with unequal loads. In ``comparator_offset`` at ff_hot, run with a 1 ns time step, the decisions near the threshold alternated over a band of about 6 mV at the input, although the preamplifier's output was monotonic. Inverters between the StrongARM and a NAND set-reset latch now give ``oa`` and ``ob`` the same load in every state, and the same run at ff_hot then flipped once in each direction. The NOR version was not rerun at the finer time step adopted later (see Decision time step), so part of its band may have been numerical.
