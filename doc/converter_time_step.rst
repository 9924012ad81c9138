Converter time step
===================

Both converter decks bound the time step while the comparator decides. A PWL source on a node of its own (``benches/decision_steps.inc``, typed out by ``scripts/decision_steps.py`` from the clock and the ``pd`` release in the testbench) puts a breakpoint every 0.4 ns for 8 ns from the falling clock edge of each decision cycle. ngspice starts the step after a breakpoint at a tenth of the spacing, so no step in these windows exceeds about 0.2 ns. Elsewhere the decks run ``tran 1n 9.4u 0 10n``, and the clock edges, the logic's outputs and the truncation error set the step. The gate view (``conversion_gates``) also includes ``benches/clock_steps.inc`` from the same script, with a breakpoint every 0.4 ns for 2.4 ns from each rising clock edge up to the end of the last conversion, which holds the steps through those edges to the same 0.2 ns (see Clock edges in the gate view). The co-simulated deck sets ``.options xtrtol=7``, because ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE device. Both views then run at the truncation tolerance of 7.

With ``tran 1n 9.4u`` and no windows, the gate view with the first comparator read every level one code off, while the co-simulated view read all eight correctly. Every level has one decision on a residue of 0.5 LSB, 1.17 mV at the input, and a 1 ns step leaves about 1 mV of numerical error in the first nanosecond of regeneration (see Decision time step). The windows are 8 ns long because with 5 ns windows the last decisions of a conversion at ss_cold reached ``cmp`` after the window had ended (Run record, Decision time step).

Half-step check
---------------

``make time_step`` builds both decks under ``build/step`` with every step halved (breakpoints every 0.2 ns in the windows and through the clock edges, ``tran 0.5n 9.4u 0 5n``), runs them at tt, saves ``latch_clk`` and ``cmp``, and compares them with the windows. The decks at the bounded step ran as ``signoff sim signoff/sar_adc.toml BENCH --corner tt --samples 0``, and the half-step decks under ``make time_step``. Every run simulates ``cdac`` extracted from its layout. CPU times of the bounded decks are read from ``/usr/bin/time -v`` around the command, and those of the half-step decks from ``/proc`` every 2 s, so they may be short by up to 2 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Step in windows, elsewhere
     - Codes
     - CPU time
   * - ``conversion``
     - 0.21 ns, 10 ns
     - 42, 149, 259, 426, 597, 764, 874, 981
     - 167 s
   * - ``conversion_half``
     - 0.11 ns, 5 ns
     - 42, 149, 259, 426, 597, 764, 874, 981
     - 151 s
   * - ``conversion_gates``
     - 0.21 ns, 10 ns
     - 42, 149, 259, 426, 597, 764, 874, 981
     - 842 s
   * - ``conversion_gates_half``
     - 0.11 ns, 5 ns
     - 42, 149, 259, 426, 597, 764, 874, 981
     - 1,140 s

The half-step runs place the latch clock against the windows as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``conversion_half``
     - ``conversion_gates_half``
   * - latch clock pulses, inside a window
     - 80, 80
     - 80, 80
   * - windows without a pulse
     - 0
     - 0
   * - latest rise of the latch clock, from the window start
     - 1.24 ns
     - 1.28 ns
   * - latest ``cmp`` transition, from the window start
     - 3.34 ns
     - 3.37 ns
   * - ``cmp`` transitions outside the windows
     - 0
     - 0
   * - largest step inside the windows
     - 0.107 ns
     - 0.107 ns

``conversion_gates.power_uw`` read 85.05 uW at the bounded step and 84.85 uW at half of it. The printed figures of ``conversion`` agree with those at half the step to 0.2 mV at tt (``top_min_v`` 0.5218 V, ``top_max_v`` 1.4062 V, ``tail_vds_min_v`` 0.1786 V at both steps). At ff_hot, ``signoff sim tb/time_step.toml conversion_half --corner ff_hot --samples 0`` read the same eight codes and a ``tail_vds_min_v`` of 0.2502 V, against 0.2486 V at the bounded step.
