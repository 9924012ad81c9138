Run record
==========

Figures of the converter benches and the cost of every run, from the schematic netlists (no layout is extracted yet). Each bench ran under ``signoff sim`` at one corner, with ``/usr/bin/time -v`` around it for its CPU time and peak memory, unless the row says otherwise. ngspice runs on one thread, so CPU time is that thread's.

Converter figures
-----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - ``conversion.error_lsb``, 8 levels
     - 0
     - 0
     - 0
     - 2
   * - ``conversion.error_lsb``, 3 mismatch samples
     - 1, 2, 2
     - 1, 2, 2
     - 2, 4, 2
     - 4
   * - ``conversion.wake_us``
     - 2.036
     - 2.037
     - 2.036
     - 3
   * - ``conversion.top_min_v`` (V)
     - 0.119
     - -0.031
     - 0.176
     - none
   * - ``conversion.tail_vsd_min_v`` (V)
     - 0.595
     - 0.229
     - 0.650
     - none
   * - ``conversion.cosim_unknowns``
     - 0
     - 0
     - 0
     - 0
   * - ``pd_current.ipd_na``
     -
     -
     - 1.14
     - 200 (stretch 50)
   * - ``pd_current.cosim_unknowns``
     -
     -
     - 0
     - 0
   * - ``bias_startup.settle_us``
     - 0.43
     - 0.50
     - 0.40
     - 1.0
   * - ``conversion_gates.error_lsb``
     - 1
     -
     -
     - 2
   * - ``conversion_gates.power_uw``
     - 66.2
     -
     -
     - 180

The nominal and mismatch conversion figures and the power-down and start-up figures come from the first whole ``signoff run`` of the configuration. The ``conversion_gates`` figures come from a ``signoff sim`` run at tt after that run, whose power measure had named unsaved nodes. In the gate view four levels read one code high and four one code low (41, 150, 260, 425, 598, 763, 873, 982), where the co-simulated view reads every level exactly, so the last decision differs between the two views by the logic's real gate delays or the 1 ns time step. The error stays within the 2 LSB of ``function_typical``. The mismatch samples are pure offsets: every level of a sample moves by the same 2 to 4 codes, which points at the comparator's offset under mismatch rather than at the DAC. Sample 2 at ff_hot sits exactly at the 4 LSB limit.

``top_min_v`` is taken from the first sampling instant on. Its ss_cold minimum is a 31 mV dip of the N-side plate for a few nanoseconds at the reset of the lowest level, while the pull-downs act before the slower pull-ups, and the top-plate switches then have 31 mV of gate drive. Before the first track after wake-up the top plates float, and at ss_cold they start the track about 0.45 V below ``avss``, the level left by the start of the run, and reach ``vcm`` within a few nanoseconds of ``tsmp`` rising.

Cost of each run
----------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU time
     - Peak memory
     - Target (CPU)
   * - ``conversion`` (KLU)
     - ss_cold
     - 188 s
     - 530 MB
     - 5 min
   * - ``conversion`` (KLU)
     - tt
     - 210 s (ngspice alone, by hand)
     - 529 MB
     - 5 min
   * - ``conversion`` (sparse 1.3)
     - tt, ss_cold, ff_hot
     - 318 s, 314 s, 296 s
     - 528 MB
     - 5 min
   * - ``conversion_gates``
     - tt
     - 769 s
     - 1.74 GB
     - 20 min
   * - ``pd_current`` (KLU)
     - ff_hot
     - 39 s
     - 522 MB
     - 1 min
   * - ``bias_startup``
     - ss_cold
     - 2.5 s
     - 104 MB
     - 1 min
   * - ``sampler_ron``
     - tt, ss_cold, ff_hot
     - 2.3 s, 2.1 s, 1.9 s
     - 104 MB
     - 3 min
   * - ``dac_nodes``
     - tt, ss_cold, ff_hot
     - 8.2 s, 8.6 s, 6.8 s
     - 418 MB
     - 3 min
   * - ``preamp``
     - each
     - 1.2 to 1.5 s
     - 104 MB
     - 3 min
   * - ``comparator_offset``
     - each
     - 40 to 43 s
     - 110 MB
     - 3 min
   * - ``logic_cosim``
     - tt
     - 75 s
     - 388 MB
     - 3 min
   * - ``logic_gates`` (2.5 us)
     - tt
     - 199 s
     - 1.57 GB
     - none

The block decks' figures were taken by the same ``time -v`` wrapper on their first cuts. Moving the converter benches from ngspice's default sparse solver to KLU cut their CPU time by a third with the same codes and figures at tt, and that was the only speed-up tried.

The first whole ``signoff run`` (``-j 4``, 8 cores) took 16 min 12 s of wall time and 3,714 s (62 min) of CPU, 1.74 GB at its peak. Its 16 converter runs were 3 nominal and 9 mismatch ``conversion``, one ``conversion_gates``, one ``pd_current`` and three ``bias_startup``, with the converter decks on KLU. Against the plan's ceiling of 180 CPU-minutes for the whole of CI, these rows now take about 62 CPU-minutes, and the model, logic, flow, drawn DAC and planted faults are not built yet.

The whole of ``.ci/run`` on a clean clone is recorded under CI below.

CI
--

``bash .ci/run`` on a clean clone of this commit's parent, with an empty HOME, on 8 cores (``signoff run -j 8``), took 13 min 19 s of wall time and 3,695 s (62 min) of CPU, build and tests included. The 43 tests passed, and ``signoff run`` ended ``SIGNOFF OPEN`` with 9 of 21 rows met: ``function_typical`` (1 LSB), ``dc_levels`` (0 LSB), ``dc_levels_mismatch`` (4 LSB at ff_hot, seed 2), ``wake`` (2.04 us), ``power`` (66.2 uW), ``pd_current`` (1.1 nA), ``bias_startup`` (0.50 us), ``cosim_clean`` and ``cosim_clean_pd`` (0). The other 12 rows stand in ``signoff/pending``. On 2 cores the same 62 CPU-minutes would take at least 31 minutes, against the 120 minutes that CI has.

Decision time step
------------------

Both converter decks bound the time step while the comparator decides. A PWL source on a node of its own (``benches/decision_steps.inc``, typed out by ``scripts/decision_steps.py`` from the clock and the ``pd`` release in the testbench) puts a breakpoint every 0.4 ns for 8 ns from the start of the falling clock edge in every decision cycle (cycles 5 to 14), 80 windows over the eight conversions. ngspice starts the step after each breakpoint at a tenth of the spacing, so the steps inside a window stay at about half of the spacing or less (0.21 ns at most in the hand run at ss_cold below). Outside the windows the decks print every 1 ns with a 2 ns maximum step (``tran 1n 9.4u 0 2n``). The window positions follow from the sequencer, whose first track starts on the 18th rising clock edge after the release of ``pd``.

The check runs the same decks at half of every step (``make time_step``: breakpoints every 0.2 ns, ``tran 0.5n 9.4u 0 1n``), saves ``latch_clk`` and ``cmp``, and compares them with the windows. All runs below are nominal (no mismatch samples) at tt on the schematic netlists, under ``/usr/bin/time -v``, with the commands ``signoff sim signoff/sar_adc.toml BENCH --corner tt --samples 0`` and ``signoff sim tb/time_step.toml BENCH_half --corner tt --samples 0 -j 1``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Step in windows, elsewhere
     - Codes
     - ``error_lsb``
     - CPU time
     - Peak memory
   * - ``conversion``
     - 0.21 ns, 2 ns
     - 42, 149, 259, 426, 597, 764, 874, 981
     - 0
     - 204 s
     - 531 MB
   * - ``conversion_half``
     - 0.11 ns, 1 ns
     - 42, 149, 259, 426, 597, 764, 874, 981
     - 0
     - 249 s
     - 535 MB
   * - ``conversion_gates``
     - 0.21 ns, 2 ns
     - 42, 149, 259, 426, 597, 764, 874, 981
     - 0
     - 792 s
     - 1.74 GB
   * - ``conversion_gates_half``
     - 0.11 ns, 1 ns
     - 42, 149, 259, 426, 597, 764, 874, 981
     - 0
     - 1,050 s
     - 1.74 GB

``function_typical`` (``conversion_gates.error_lsb``) reads 0 LSB, and ``conversion_gates.power_uw`` reads 66.9 uW at the bounded step and 66.6 uW at half of it. The half-step runs also print the latch clock against the windows.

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
     - 1.21 ns
     - 1.23 ns
   * - latest ``cmp`` transition, from the window start
     - 2.64 ns
     - 2.66 ns
   * - ``cmp`` transitions outside the windows
     - 0
     - 0
   * - largest step inside the windows
     - 0.107 ns
     - 0.107 ns

The windows were first 5 ns long, with breakpoints every 0.2 ns. A hand run of the ``conversion`` deck at ss_cold with those windows and ``latch_clk`` and ``cmp`` saved showed the latch clock rising 1.50 ns into each window, and D1 and D0 of every conversion reaching ``cmp`` up to 5.10 ns after the window start, so six transitions fell outside. A second hand run with the committed windows put every transition inside (the latest at 5.08 ns), read all eight levels exactly, had no step above 0.21 ns inside the windows, and took 200 s.

The same decks at the other corners, with the same command:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Codes
     - CPU time
   * - ``conversion``
     - ss_cold
     - 42, 149, 259, 426, 597, 764, 874, 981
     - 218 s
   * - ``conversion``
     - ff_hot
     - 42, 149, 259, 426, 597, 764, 874, 981
     - 213 s

Each run stays inside its share in the plan (Budgets), about 3.5 CPU-minutes for ``conversion`` and 21 for ``conversion_gates``. The bench ``minutes`` in ``signoff/sar_adc.toml`` are 8 for ``conversion`` and 30 for ``conversion_gates``, about twice these times and equal to the bounds of R11 in the Design review. The first windowed deck took 180 s under ``signoff sim`` and 228 s in a hand run with three more saved nodes, both at tt while other jobs shared the machine, so differences of a few percent between the rows above mean little.

``bash .ci/run`` on a clean clone of the commit that first added this section, with an empty HOME and ``SIGNOFF_JOBS=2``, took 26 min 47 s of wall time and 3,195 s (53 min) of CPU, build and tests included, against 3,695 s for the CI run above. The 59 tests passed, and ``signoff run`` ended ``SIGNOFF OPEN`` with the same 9 of 21 rows met: ``function_typical`` 0 LSB, ``dc_levels`` 0 LSB, ``dc_levels_mismatch`` 4 LSB (ff_hot, seed 2), ``wake`` 2.04 us, ``power`` 66.9 uW, ``pd_current`` 1.1 nA, ``bias_startup`` 0.50 us, ``cosim_clean`` and ``cosim_clean_pd`` 0. The mismatch errors were 1, 2, 2 at tt and at ss_cold and 2, 4, 3 at ff_hot, where seed 3 moved from 2 to 3 LSB against the 1 ns step.

The three mismatch samples at ff_hot were also run at half of every step (``signoff sim tb/time_step.toml conversion_half --corner ff_hot --samples 3 -j 2``, 887 s of CPU for the three). Seeds 1 and 2 read the same eight codes at both steps. Seed 3 read 39, 148, 258, 423, 596, 761, 871 and 980 at half the step against 39, 146, 256, 423, 594, 762, 871 and 978, so five of its codes moved by one or two, while its worst error stayed at 3 LSB. Under mismatch the offset moves the residues, so some decisions fall within a fraction of an LSB of the threshold, where a smaller step can still change them. The figure that the row judges was the same at both steps.

Runs outside CI
---------------

Three make targets run configurations kept outside ``signoff/``, so that ``signoff run`` never judges them. Each configuration includes ``signoff/sar_adc.toml``. The targets run one simulation at a time (``CROSSING_JOBS=2`` runs two crossings at once) and leave their logs under ``build/``.

.. list-table::
   :header-rows: 1

   * - Target
     - Configuration
     - Runs
   * - ``make time_step``
     - ``tb/time_step.toml``
     - ``conversion_half`` and ``conversion_gates_half`` at tt, as above
   * - ``make crossings``
     - ``tb/crossings.toml``
     - ``sampler_ron``, ``preamp``, ``comparator_offset``, ``dac_nodes`` and ``bias_startup`` at ss_hot, ff_cold, ff_hot_low, ss_cold_rc_low and ff_hot_rc_high, ``logic_cosim`` at the first three, and ``sampler_ron``, ``dac_nodes`` and ``logic_cosim`` at ss_cold_dvdd_low and ss_cold_dvdd_high
   * - ``make fullscale``
     - ``tb/crossings.toml``
     - ``conversion_fullscale`` at ff_hot with ``fullscale=1``, eight conversions alternating between the centres of codes 4 and 1019

The crossings are the ones that the specification's ranges allow and CI leaves out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - ``avdd``
     - ``dvdd``
     - Temperature
     - Passives
   * - ss_hot
     - ss
     - 1.62 V
     - 1.62 V
     - 105 C
     - high R, high C
   * - ff_cold
     - ff
     - 1.98 V
     - 1.98 V
     - -40 C
     - low R, low C
   * - ff_hot_low
     - ff
     - 1.62 V
     - 1.62 V
     - 105 C
     - low R, low C
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - 1.62 V
     - -40 C
     - low R, low C
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 1.98 V
     - 105 C
     - high R, high C
   * - ss_cold_dvdd_low
     - ss
     - 1.67 V
     - 1.62 V
     - -40 C
     - high R, high C
   * - ss_cold_dvdd_high
     - ss
     - 1.62 V
     - 1.67 V
     - -40 C
     - high R, high C

``logic_cosim`` has ``dvdd`` alone, so its crossings carry rows of their own in ``tb/crossings.toml`` (the first code 585, four ``valid`` pulses, no unknowns). The crossings and the full-scale run have been run once on the present comparator to show that the targets work, and their figures will be recorded once the comparator and bias of the second landing are in.
