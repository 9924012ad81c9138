Converter time step
===================

With ``tran 1n 9.4u`` the gate view (``conversion_gates``, tt) read every level one code off (41, 150, 260, 425, 598, 763, 873 and 982 for codes 42 to 981), while the co-simulated view read all eight exactly. Every level has one decision on a residue of 0.5 LSB, 1.17 mV at the input, and a 1 ns step leaves about 1 mV of numerical error in the first nanosecond of regeneration (see Decision time step). A 0.2 ns step everywhere read all eight levels exactly but cost about 35 CPU-minutes.

Both converter decks now include a PWL source on a node of its own, with a breakpoint every 0.4 ns for 8 ns from the falling clock edge of each decision cycle, which holds every step there to about 0.2 ns. Elsewhere the maximum step is 2 ns, which keeps each run near its former cost. Both views then read all eight levels exactly at tt, and so do runs at half of every step (see the Run record, Decision time step). Windows of 5 ns were too short at ss_cold, where the last decisions of a conversion reached ``cmp`` up to 5.1 ns after the clock edge. The gate view also bounds the step across the clock edges where its flip-flops switch (see Clock edges in the gate view).
