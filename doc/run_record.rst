Run record
==========

``bash .ci/run`` on a clean clone of 632b379, the commit that joined the real-number model, the logic bench and flow and the datasheet, with an empty HOME and ``SIGNOFF_JOBS=8`` on 8 cores, took 20 min 41 s of wall time and 4,981 s (83 CPU-minutes) of user and system time, build, tests, Magic, KLayout, Netgen, Icarus and OpenROAD included, against the 180 CPU-minutes of the plan (Budgets). The 177 tests passed, ``signoff run signoff/cdac.toml`` ended ``SIGNOFF PASS``, and ``signoff run signoff/sar_adc.toml`` ended ``SIGNOFF PASS`` with 24 of 24 rows met and its three planted faults caught. The converter rows read as in the table below (Converter figures), with ``power`` 85.18 uW, ``fullscale_top_headroom`` 0.158 V and ``fullscale_top_min`` 0.386 V. The model's rows read an SNDR of 60.64 dB and an ENOB of 9.78 bit at ff_hot (61.21 dB at best), a worst DNL of 0.211 LSB over 30 samples at tt with no missing code, and no code difference between the model and the conversion deck at any corner. Every converter run simulates ``cdac`` extracted from its layout and the other analog blocks as schematics.

CPU time and peak memory of the ngspice runs of that CI run, read from ``/proc`` every 2 s, so each CPU time may be short by up to 2 s and runs of under 2 s may be missed. The model's Icarus runs and the flow are not in the table.

.. list-table::
   :header-rows: 1

   * - Runs
     - Count seen
     - CPU time each
     - Peak memory
   * - ``conversion``, nominal and mismatch
     - 12
     - 148 to 209 s
     - 545 MB
   * - ``conversion_gates``, tt
     - 1
     - 938 s
     - 1.73 GB
   * - ``conversion_fullscale``, ss_cold
     - 1
     - 156 s
     - 545 MB
   * - ``agreement``, block decks and conversion deck
     - 8
     - up to 182 s, 678 s in all
     - 553 MB
   * - ``dynamic``, block decks, clean and with the planted fault
     - 16
     - up to 61 s, 345 s in all
     - 224 MB
   * - ``linearity``, DAC decks
     - 26
     - up to 2 s
     - 151 MB
   * - ``pd_current``, ff_hot
     - 1
     - 42 s
     - 541 MB
   * - ``bias_startup``, clean and with the planted fault
     - 6
     - up to 1 s
     - 42 MB
   * - ``dac_nodes`` (``signoff/cdac.toml``)
     - 3
     - 15 to 17 s
     - 432 MB

The ngspice runs seen add up to 4,315 s. The earlier CI runs follow.

Figures of the converter benches and the cost of every run. The figures below come from one ``bash .ci/run`` on a clean clone of the commit that joined the second comparator, the drawn DAC and the decision windows (62695cb), with an empty HOME and ``SIGNOFF_JOBS=4`` on 8 cores while three other simulations shared the machine. Every converter run there simulates ``cdac`` as drawn and extracted with capacitance only (the run's ``cells.spice`` holds its 1,220 extracted capacitors), and the other analog blocks and the logic's port buffers as schematic netlists. signoff's own table of values labels these rows ``schematic``, after the blocks that are not drawn. ngspice runs on one thread, so CPU time is that thread's.

The sampler's gate drivers and the latch's 4/0.3 um pfets moved some figures. Those come from one ``bash .ci/run`` on a clean clone of the commit that added them (d9dc040), with an empty HOME and ``SIGNOFF_JOBS=3`` on 8 cores while other simulations shared the machine, and the earlier figure follows in brackets. That commit bounded the gate view's steps at its clock edges in a first form, which the present decks replace (see Clock edges in the gate view). The rows ``fullscale_top_headroom``, ``fullscale_top_min`` and ``fullscale_levels`` are new in that run. The same figures came out of the separate ``signoff sim`` runs of each bench named in the Sampler and capacitor DAC and Comparator pages.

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
   * - ``conversion.error_lsb``, seeds 1, 2, 3
     - 0, 1, 1
     - 0, 1, 1 (0, 1, 0)
     - 1, 1, 1 (0, 1, 1)
     - 4
   * - ``conversion.wake_us``
     - 2.036
     - 2.036
     - 2.036
     - 3
   * - ``conversion.top_min_v`` (V), from the first sampling instant
     - 0.522
     - 0.421 (0.418)
     - 0.572 (0.571)
     - none
   * - ``conversion.top_max_v`` (V), from the release
     - 1.405 (1.402)
     - 1.424 (1.422)
     - 1.387 (1.382)
     - none
   * - ``conversion.tail_vds_min_v`` (V)
     - 0.180 (0.187)
     - 0.079 (0.083)
     - 0.255 (0.263)
     - none
   * - ``conversion.cosim_unknowns``
     - 0
     - 0
     - 0
     - 0
   * - ``pd_current.ipd_na``
     -
     -
     - 1.01 (1.00)
     - 200 (stretch 50)
   * - ``pd_current.cosim_unknowns``
     -
     -
     - 0
     - 0
   * - ``bias_startup.settle_us``
     - 0.52
     - 0.62
     - 0.48
     - 1.0
   * - ``bias_startup.vcm_v`` (V)
     - 0.955
     - 0.960
     - 0.951
     - 0.9 to 1.0 (the plan)
   * - ``conversion_gates.error_lsb``
     - 0
     -
     -
     - 2
   * - ``conversion_gates.power_uw``
     - 85.3 (85.1)
     -
     -
     - 180
   * - ``conversion_fullscale.top_headroom_v`` (V)
     -
     - 0.159
     -
     - at least 0
   * - ``conversion_fullscale.top_min_v`` (V)
     -
     - 0.388
     -
     - at least 0
   * - ``conversion_fullscale.error_lsb``
     -
     - 0
     -
     - 2
   * - ``dac_nodes.step_error_lsb`` (``signoff/cdac.toml``)
     - -0.024 (-0.020)
     - -0.020
     - -0.032
     - +/-0.1

Each mismatch sample that missed a level by 1 LSB read every level one code low, a pure offset. In power-down the top plates sit 0.3 uV above ``avss`` (``pd_current``; 0.4 uV before the gate drivers). The drivers add about 10 pA to the power-down current (0.999 nA with the sampler before them, a hand run in a copy of the tree). ``tail_vds_min_v`` is a dip of a few nanoseconds at each bottom-plate reset.

Cost of each run
----------------

CPU time and peak memory of every ngspice run of that CI run, read from ``/proc`` every 2 s while it ran, so each CPU time may be short by up to 2 s.

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - CPU time each
     - Peak memory
   * - ``conversion``, nominal
     - 3
     - 454 to 468 s
     - 542 MB
   * - ``conversion``, mismatch samples
     - 9
     - 337 to 440 s
     - 542 MB
   * - ``conversion_gates``, tt
     - 1
     - 1,095 s
     - 1.72 GB
   * - ``pd_current``, ff_hot
     - 1
     - 62 s
     - 538 MB
   * - ``bias_startup``, clean and with the planted fault
     - 6
     - 1 to 2 s
     - 42 MB
   * - ``dac_nodes`` on the extracted DAC (``signoff/cdac.toml``)
     - 3
     - 15 to 17 s
     - 429 MB

The ngspice runs add up to 6,028 s. The whole ``.ci/run`` took 27 min 39 s of wall time and 6,102 s (102 CPU-minutes) of user and system time, build, tests, Magic, KLayout and Netgen included, against the 180 CPU-minutes of the plan (Budgets). The nominal conversions ran beside ``conversion_gates`` and up to six other simulations and took about a quarter longer than the same deck in a lighter load (363 s each for the four runs at ff_hot of ``signoff sim signoff/sar_adc.toml conversion --corner ff_hot -j 4``). The tests passed (87), ``signoff run signoff/cdac.toml`` ended ``SIGNOFF PASS`` and ``signoff run signoff/sar_adc.toml`` ended ``SIGNOFF OPEN``, with only the model, logic-bench and flow rows open.

The CI run before it, on the same code with the converter time-outs still at 8 minutes, lost three ``conversion`` runs to the time-out while the machine was shared, so every converter bench was then given a time-out of about three times its CPU time (``conversion`` 20 minutes, ``conversion_gates`` 45, ``pd_current`` 10).

In the CI run of d9dc040 a ``conversion`` took 208 to 278 s nominal or with mismatch (552 MB), ``conversion_fullscale`` at ss_cold 275 s (552 MB), ``conversion_gates`` 923 s (1.72 GB), ``pd_current`` 36 s, ``bias_startup`` under 1 s each and ``dac_nodes`` 9 to 11 s (432 MB). The ngspice runs add up to 3,994 s, and the whole ``.ci/run`` took 24 min 16 s of wall time and 4,056 s (68 CPU-minutes) of user and system time. With at most three of its own simulations at once the conversions took about half as long as in the run above, so the two totals compare the machine's load more than the decks. The row ``conversion_fullscale`` adds one conversion, and the clock-edge breakpoints left ``conversion_gates`` within its former cost (834 s in a separate run). The tests passed (89), ``signoff/cdac.toml`` ended ``SIGNOFF PASS`` and ``signoff/sar_adc.toml`` ``SIGNOFF OPEN`` with 12 of 24 rows met and only the model, logic-bench and flow rows open.

First landing
-------------

The first landing ran the same benches with the first comparator (pfet_01v8_lvt preamplifier pair, PMOS-input StrongARM, ``vcm`` near 0.65 V), the DAC as a schematic with estimated wire loads, and a 1 ns time step. Its CI run on 8 cores took 13 min 19 s and 3,695 s of CPU. Its figures were 1 LSB for ``function_typical``, 0 LSB for ``dc_levels``, 4 LSB at ff_hot seed 2 for ``dc_levels_mismatch``, 2.04 us for ``wake``, 66.2 uW for ``power``, 1.1 nA for ``pd_current`` and 0.50 us for ``bias_startup``. Alone, a ``conversion`` run took 188 to 210 s on KLU (530 MB), ``conversion_gates`` 769 s (1.74 GB), ``pd_current`` 39 s, ``sampler_ron`` about 2 s, ``dac_nodes`` 7 to 9 s, ``preamp`` about 1.5 s, ``comparator_offset`` 40 to 43 s and ``logic_cosim`` 75 s.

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

Converter deck speed
--------------------

The co-simulated deck now sets ``.options xtrtol=7``, and both converter decks run ``tran 1n 9.4u 0 10n`` in place of ``tran 1n 9.4u 0 2n``. ngspice had lowered trtol from 7 to 1 for the XSPICE devices of the co-simulated deck. The decision windows are unchanged, and the gate view gained breakpoints through the rising clock edges (see Converter time step). The table compares the deck of 77de04d with the present one. Every run simulates ``cdac`` extracted from its layout, on one thread, while up to four simulations of other work shared the 8 cores. CPU times are read from ``/usr/bin/time -v`` around the command, except where noted.

.. list-table::
   :header-rows: 1

   * - Command
     - Corner
     - Before
     - After
   * - ``signoff sim signoff/sar_adc.toml conversion --corner tt --samples 0``
     - tt
     - 250 s
     - 167 s
   * - ``signoff sim signoff/sar_adc.toml conversion --corner ss_cold --samples 0``
     - ss_cold
     - 278 s
     - 174 s
   * - ``signoff sim signoff/sar_adc.toml conversion --corner ff_hot --samples 0``
     - ff_hot
     - 279 s
     - 161 s
   * - ``signoff sim signoff/sar_adc.toml conversion_fullscale --corner ss_cold --at fullscale=1 --samples 0``
     - ss_cold
     - 197 s
     - 150 s
   * - ``signoff sim signoff/sar_adc.toml conversion_gates --corner tt --samples 0``
     - tt
     - 851 s
     - 842 s

The earlier ss_cold and ff_hot runs ran together (``--corner ss_cold,ff_hot -j 2``), and their CPU times were read from ``/proc`` every 2 s. The earlier ``conversion_fullscale`` and ``conversion_gates`` figures come from hand runs of the older deck beside the new one (not kept). Every code is unchanged: the eight levels read 42, 149, 259, 426, 597, 764, 874 and 981 at tt, ss_cold and ff_hot, and the full-scale run read 4 and 1019 in turn. The gate view at tt reads all eight levels, where the older deck read 271 for the level of code 259 (see Clock edges in the gate view). ``conversion_gates.power_uw`` is 85.05 uW.

.. list-table::
   :header-rows: 1

   * - Figure, deck
     - tt
     - ss_cold
     - ff_hot
   * - ``top_min_v`` (V), before
     - 0.5220
     - 0.4207
     - 0.5718
   * - ``top_min_v`` (V), after
     - 0.5218
     - 0.4195
     - 0.5717
   * - ``top_max_v`` (V), before
     - 1.4055
     - 1.4236
     - 1.3871
   * - ``top_max_v`` (V), after
     - 1.4062
     - 1.4243
     - 1.3877
   * - ``tail_vds_min_v`` (V), before
     - 0.1796
     - 0.0794
     - 0.2555
   * - ``tail_vds_min_v`` (V), after
     - 0.1786
     - 0.0807
     - 0.2486
   * - ``wake_us``, before
     - 2.0357
     - 2.0364
     - 2.0357
   * - ``wake_us``, after
     - 2.0358
     - 2.0363
     - 2.0357

``cosim_unknowns`` stays 0. The full-scale run at ss_cold moved ``top_min_v`` from 0.3886 V to 0.3866 V, ``top_max_v`` from 1.4610 V to 1.4618 V and ``top_headroom_v`` from 0.1590 V to 0.1581 V. The largest move is in ``tail_vds_min_v`` at ff_hot, the bottom of a dip of a few nanoseconds, and the deck at half of every step read 0.2502 V there (Converter time step, Half-step check), nearer the new figure. With mismatch at ff_hot (``signoff sim signoff/sar_adc.toml conversion --corner ff_hot --samples 3 -j 1``, 611 s for the four runs) each of seeds 1, 2 and 3 read 1 LSB at worst, as with the older deck (hand runs, not kept). Seeds 2 and 3 read the same eight codes with both decks. Seed 1 read 426 and 764 for the levels of codes 426 and 764, where the older deck read 425 and 763 and the deck at half of every step 425 and 764 (``signoff sim tb/time_step.toml conversion_half --corner ff_hot --samples 2 -j 2``), so those two decisions lie within a fraction of an LSB of the threshold.

A hand run of the older co-simulated deck at tt with ``rusage all`` (not kept) spent 195 s of its 279 s in device evaluation and 32 s in matrix factoring, over 29,966 time points (4,540 rejected) and 100,618 iterations. Of the accepted points, 11,316 (45%) lay in the 80 decision windows and 6,339 in the 2.5 ns after the rising clock edges, where the logic switches the DAC. Icarus took under 0.1% of the CPU samples of ``perf`` on a running deck, so the co-simulated logic costs time only through the steps that its outputs force on the analog side. Each change was tried in a hand run of the co-simulated deck at tt (not kept), two at a time.

.. list-table::
   :header-rows: 1

   * - Deck
     - Time points (rejected)
     - CPU time
     - Kept
   * - older deck, trtol 1, ``tmax`` 2 ns
     - 29,966 (4,540)
     - 280 s
     -
   * - ``xtrtol=7``
     - 19,697 (1,539)
     - 197 s
     - yes
   * - ``xtrtol=7``, ``tmax`` 10 ns
     - 17,536 (1,697)
     - 165 s
     - yes
   * - ``xtrtol=7``, ``tmax`` 50 ns
     - 17,481 (1,690)
     - 174 s
     - no, no gain over 10 ns
   * - ``xtrtol=7``, ``tmax`` 10 ns, ``bypass=1``
     - 17,515 (1,678)
     - 148 s
     - no
   * - ``bypass=1`` alone
     - 30,603 (4,605)
     - 224 s
     - no

``bypass=1`` skips the evaluation of a device whose terminal voltages moved by less than reltol of their value, about 1 mV here, which is the size of the residues that the latch resolves. It moved ``top_min_v`` by 2.1 mV on the older deck and raised ``track_error_lsb`` a hundredfold, so it was not kept. In the gate view the 10 ns step cut the accepted points from 17,301 to 15,141 but the CPU time only from 851 s to 837 s, within the spread of the load. It is kept there so that both views step alike, since the windows and the clock-edge breakpoints now bound the step wherever the gate view needs it.

The bench ``minutes`` are now about three times these CPU times: 9 for ``conversion``, 8 for ``conversion_fullscale`` and 42 for ``conversion_gates`` in ``signoff/sar_adc.toml``, and 8 for ``conversion_half`` and 60 for ``conversion_gates_half`` in ``tb/time_step.toml``. A run of ``conversion`` stays inside the 4.5 CPU-minutes of the plan (Budgets) with a third to spare, and ``conversion_gates`` inside its 21.

Runs outside CI
---------------

Three make targets run configurations kept outside ``signoff/``, so that ``signoff run`` never judges them. Each configuration includes ``signoff/sar_adc.toml``. The targets run one simulation at a time (``CROSSING_JOBS=3`` runs three crossings at once) and leave their logs under ``build/``.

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
     - ``sampler_ron``, ``sampler_track``, ``preamp``, ``comparator_offset``, ``dac_nodes`` and ``bias_startup`` at ss_hot, ff_cold, ff_hot_low, ss_cold_rc_low and ff_hot_rc_high, ``logic_cosim`` at the first three, and ``sampler_ron``, ``sampler_track``, ``dac_nodes`` and ``logic_cosim`` at ss_cold_dvdd_low and ss_cold_dvdd_high
   * - ``make fullscale``
     - ``tb/crossings.toml``
     - ``conversion_fullscale`` at ff_hot with ``fullscale=1``, eight conversions alternating between the centres of codes 4 and 1019

The crossings, their figures and their margins are recorded in the Crossings page. On the design of commit 77de04d, ``make crossings CROSSING_JOBS=3`` took 759 s of CPU for its 41 runs (4 min 38 s of wall time), and ``make fullscale`` took 266 s (4 min 25 s).
