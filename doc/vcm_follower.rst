vcm follower ringing
====================

After the ``vcm`` output current was raised to six units, ``bias_startup`` read a ``vcm`` recovery of 350 ns at tt and 373 ns at ff_hot from the 0.6 V step on both top plates, past the 312 ns track. The follower was then 120 um wide, and its gate capacitance coupled the 0.55 V kick on ``vcm`` into ``gp``, which rose by 0.5 V, and through the replica into the divider's tap, which rose by 0.33 V. Both are high-impedance nodes, so ``vcm`` rang between 0.85 V and 0.97 V for about 300 ns.

The follower is now six fingers of the replica's own 7 um size, at the same density as before, and gate capacitors of about 0.8 pF hold ``tap`` and ``gp``. The recovery is 87 ns, 96 ns and 158 ns at tt, ss_cold and ff_hot.
