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
