Co-simulation step back
=======================

With the drawn DAC and the decision windows, one mismatch sample of ``conversion`` at ff_hot (seed 2) was voided by ``Error: time reversal (3.667189e-06->3.667187226e-06) in Icarus Shim VPI!``, after ``XSPICE time is behind vtime``. When the logic changes an output, ``d_cosim`` ends the analog step a third of its ``delay`` after that output. An output that falls less than that third before a breakpoint of the decision windows lets the step end at the breakpoint instead, behind the time that Icarus has already reached, and the ivlng shim reports any step back of more than its 1 ps tick as an error. With ``delay`` at 10 ps the step back reached 1.9 ps.

The ``d_cosim`` delay is now 2 ps, so the step back stays under one tick. The same four runs at ff_hot (nominal and three seeds) then gave no such message and the same codes.
