First track after wake-up
=========================

With the top plates held on ``vcm`` through power-down and the wait, and the bottom plates held at ``avss`` until the first track, ``conversion`` at ss_cold read ``top_max_v`` of 1.707 V against an ``avdd`` of 1.62 V. The highest plate came 0.2 ns after ``smp`` rose for the first track, when the N-side bottom plates jumped from ``avss`` to the input at 1.15 V. At ss_cold the lvt top-plate switches have about 9 kohm, because the pfets have 0.95 V of gate drive with body effect and the nfets none to speak of, so they cannot hold a top plate while 1.35 pF behind it moves by 1.15 V in a nanosecond.

The logic now tracks the input through the 16-cycle wait after the release, with the DAC drivers off, so the bottom plates reach the input while ``vcm`` and the plates on it are still near ``avss`` and rising. The first track then starts like any other, from the input already sampled. ``conversion`` then read 1.452 V, 1.463 V and 1.441 V at tt, ss_cold and ff_hot, with every level exact. An input that steps from one end of full scale to the other between two samples is the remaining case that would carry a plate above ``avdd`` at ss_cold, and no testbench applies it. ``conversion_fullscale`` now applies it (see Top plate at a full-scale swing).
