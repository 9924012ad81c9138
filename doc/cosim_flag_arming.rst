Unknown flag never armed
========================

The first unknown flag of the co-simulation view was armed by ``@(posedge pd)``. In the Icarus test, ``pd`` was high from time zero, so no edge reached the flag, it was never armed, and an unknown decision left it clear. A run that starts in power-down would have passed whatever the logic did.

The flag is now armed by waiting for the level (``wait (pd === 1)``) and 1 ns more, so that the clear has reached every flop first. ``tests/test_cosim_flag.py`` shows the flag set by an unknown decision and clear in a clean run.
