Decision time step
==================

With a 1 ns time step (``tran 1n``) the decisions near the threshold alternated at tt over a band of about 1 mV, while a 0.1 ns step gave clean decisions with 0.04 mV of hysteresis. The error is numerical, in the first nanosecond of regeneration. The ``comparator_offset`` testbench therefore runs at 0.2 ns, and any testbench that relies on decisions within about 1 mV of the threshold needs a time step of 0.2 ns or less around the rising edges of ``clk``.
