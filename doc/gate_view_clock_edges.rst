Clock edges in the gate view
============================

After the sampler's gate drivers went in, ``conversion_gates`` at tt read 269 for the third level, code 259, and the seven others right (``function_typical`` 10 LSB), while ``conversion`` read all eight at every corner. The third conversion sampled 31 ns after its track began instead of 281 ns: at the rising clock edge that ends the second conversion the sequencer's count went from 15 to 4 instead of 0, so the sampling cycle came four cycles early, and the input gates, which now take about 70 ns to close at tt, had barely begun to move the bottom plates. ``dvdd`` held within 4 mV through that edge. The simulator took the 1 ns clock edge in steps of 0.2, 0.4 and 0.4 ns, against 0.1 to 0.3 ns at the edge that ended the first conversion, which the count passed correctly. The same deck at half of every step (``signoff sim tb/time_step.toml conversion_gates_half --corner tt --samples 0``) read all eight levels, and so did the bounded deck with the sampler from before the drivers, while the bounded deck with the latch from before its change read 269 again (hand runs of ``conversion_gates`` in copies of the tree, not kept). The error is numerical: the drivers changed the circuit's time steps, and a flip-flop of the gate view was resolved wrongly under a 0.4 ns step across its clock edge. The co-simulated view runs the sequencer in Icarus and cannot meet it.

``conversion_gates`` now also includes ``benches/clock_steps.inc``, a PWL source on a node of its own that ``scripts/decision_steps.py include --edges`` types out, with a breakpoint every 0.4 ns for 2.4 ns from each rising clock edge up to the end of the last conversion. No step within 2.4 ns of a covered edge then exceeds 0.213 ns. A run of the deck with its 2 ns maximum step at tt read 271 for the same level before the breakpoints (hand run, not kept), and the same deck with a 10 ns maximum step read all eight levels although it still crossed some rising edges in steps of up to 0.375 ns, so a right reading without the breakpoints came from where the steps happened to fall. With the breakpoints the deck reads all eight levels at tt (``signoff sim signoff/sar_adc.toml conversion_gates --corner tt --samples 0``, 842 s of CPU), and ``make time_step`` halves these breakpoints with the others (see Converter time step).
