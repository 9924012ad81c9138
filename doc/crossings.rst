Crossings
=========

CI runs the transistor rows at up to three corners, tt, ss_cold and ff_hot, in which process, temperature, supply and passives move together. The specification allows any process corner from -40 C to 105 C with ``avdd`` from 1.62 V to 1.98 V and ``dvdd`` within 50 mV of it, so a slow die can run hot, a fast die on a low supply, and the passives can sit at the opposite end from the transistors. The crossings below are those combinations. Each block's shortest testbench was run once at each of them, and the converter with a full-scale input once at ff_hot, on the design of commit 77de04d.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - ``avdd``
     - ``dvdd``
     - Passives
   * - ss_hot
     - ss
     - 105 C
     - 1.62 V
     - 1.62 V
     - high R, high C
   * - ff_cold
     - ff
     - -40 C
     - 1.98 V
     - 1.98 V
     - low R, low C
   * - ff_hot_low
     - ff
     - 105 C
     - 1.62 V
     - 1.62 V
     - low R, low C
   * - ss_cold_rc_low
     - ss
     - -40 C
     - 1.62 V
     - 1.62 V
     - low R, low C
   * - ff_hot_rc_high
     - ff
     - 105 C
     - 1.98 V
     - 1.98 V
     - high R, high C
   * - ss_cold_dvdd_low
     - ss
     - -40 C
     - 1.67 V
     - 1.62 V
     - high R, high C
   * - ss_cold_dvdd_high
     - ss
     - -40 C
     - 1.62 V
     - 1.67 V
     - high R, high C

The corners are defined in ``tb/crossings.toml``, which includes ``signoff/sar_adc.toml`` and is kept outside ``signoff/``, so CI never runs it. ``vref`` is 1.2 V at every corner.

Runs
----

.. list-table::
   :header-rows: 1

   * - Command
     - Testbenches
     - Corners
   * - ``make crossings CROSSING_JOBS=3``
     - ``sampler_ron``, ``sampler_track``, ``preamp``, ``comparator_offset``, ``dac_nodes``, ``bias_startup``
     - ss_hot, ff_cold, ff_hot_low, ss_cold_rc_low, ff_hot_rc_high
   * -
     - ``logic_cosim``
     - ss_hot, ff_cold, ff_hot_low, ss_cold_dvdd_low, ss_cold_dvdd_high
   * -
     - ``sampler_ron``, ``sampler_track``, ``dac_nodes``
     - ss_cold_dvdd_low, ss_cold_dvdd_high
   * - ``make fullscale``
     - ``conversion_fullscale`` with ``fullscale=1``
     - ff_hot

``make crossings`` runs three ``signoff sim`` commands on ``tb/crossings.toml`` with ``--samples 0``, one for the process crossings, one for the passives and one for ``dvdd``, and leaves their logs and runs under ``build/crossings/``. ``make fullscale`` runs ``signoff sim tb/crossings.toml conversion_fullscale --corner ff_hot --at fullscale=1 --samples 0``. The ``dvdd`` crossings cover the testbenches whose controls come from ``dvdd``, which are those of the sampler's gate drivers, the DAC drivers and the logic's port buffers. ``logic_cosim`` has the ``dvdd`` supply alone, so it runs only at the crossings that move its transistors and is held by the rows ``crossing_logic_code``, ``crossing_logic_pulses`` and ``crossing_logic_clean`` of ``tb/crossings.toml`` to the answers of its deck at tt.

Every testbench that contains ``cdac`` simulates it as drawn and extracted (capacitance only): ``conversion_fullscale``, ``dac_nodes``, ``comparator_offset`` and ``sampler_track``, whose run folders each hold the 1,220 extracted capacitors in ``cells.spice``. The other analog blocks are schematic netlists everywhere, and ``sampler_ron``, ``preamp`` and ``bias_startup`` contain no DAC. ``logic_cosim`` runs the logic's co-simulation view with its port buffers as kit transistors. signoff labels its rows ``schematic`` after the blocks that are not drawn. No mismatch sample was run.

Results
-------

The tables below come from ``make crossings CROSSING_JOBS=3``, except the full-scale table, whose commands are given with it. Each figure met its limit at each crossing, and each row that signoff judged was met: ``bias_startup``, the three logic rows, and ``fullscale_top_headroom``, ``fullscale_top_min`` and ``fullscale_levels`` at ff_hot. The limits in the tables below are the rows' and the plan's (Budgets, Timing), and the bounds of the block pages. The tightest margins are discussed under Margins.

Sampler on-resistance (``sampler_ron``, schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bound on the even part of the on-resistance applies to the 128-unit node (see Sampler and capacitor DAC, Sizes). The testbench is a DC sweep with no kit resistor or capacitor in its path, so ss_cold_rc_low and ff_hot_rc_high repeat the figures of ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ss_cold_dvdd_low
     - ss_cold_dvdd_high
     - Limit
   * - ``ron_max_ohm``
     - 438
     - 170
     - 299
     - 705
     - 200
     - 573
     - 705
     -
   * - ``ron_min_ohm``
     - 195
     - 87
     - 171
     - 114
     - 147
     - 111
     - 114
     -
   * - ``ron_even_ohm``
     - 123.9
     - 6.2
     - 51.0
     - 149.3
     - 9.9
     - 109.9
     - 149.3
     - 297
   * - ``ron_leg_even_ohm``
     - 1009
     - 50
     - 400
     - 1256
     - 78
     - 921
     - 1256
     -
   * - ``ron_top_vcm_ohm``
     - 3833
     - 333
     - 1763
     - 9161
     - 449
     - 9824
     - 8236
     -
   * - ``ron_top_short_ohm``
     - 3073
     - 173
     - 1191
     - 8920
     - 239
     - 9546
     - 7222
     -
   * - ``leak_top_p_na``
     - 0.075
     - 0.002
     - 2.665
     - 0.003
     - 0.018
     - 0.003
     - 0.003
     -
   * - ``leak_top_n_na``
     - 0.007
     - 0.002
     - 1.443
     - 0.002
     - 0.023
     - 0.002
     - 0.002
     -

Start of a track (``sampler_track``, extracted DAC)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbench swings the input from one end of full scale to the other at the start of a track (see Sampler and capacitor DAC, Start of a track). ``top_headroom_v`` is ``avdd`` less the highest plate.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ss_cold_dvdd_low
     - ss_cold_dvdd_high
     - Limit
   * - ``top_max_v``
     - 1.016
     - 0.971
     - 0.988
     - 1.212
     - 0.975
     - 1.095
     - 1.328
     -
   * - ``top_headroom_v``
     - 0.604
     - 1.009
     - 0.632
     - 0.408
     - 1.005
     - 0.575
     - 0.292
     - at least 0
   * - ``top_min_v``
     - 0.648
     - 0.675
     - 0.749
     - 0.778
     - 0.557
     - 0.676
     - 0.791
     - at least 0
   * - ``gate_n_on_ns``, ``gate_p_on_ns``
     - 100.2, 104.6
     - 48.6, 31.6
     - 72.9, 87.6
     - 98.2, 55.7
     - 54.7, 61.8
     - 88.2, 55.6
     - 98.3, 52.4
     -
   * - ``gate_n_off_ns``, ``gate_p_off_ns``
     - 1.02, 1.79
     - 0.71, 1.14
     - 0.91, 1.69
     - 1.05, 1.90
     - 0.80, 1.23
     - 1.07, 1.75
     - 0.97, 1.89
     -
   * - ``gate_n_drop_mv``, ``gate_p_rise_mv``
     - 0.35, 1.92
     - 0.00, 0.00
     - 0.05, 0.30
     - 0.04, 0.01
     - 0.03, 0.03
     - 0.02, 0.01
     - 0.05, 0.00
     -
   * - ``track_error_lsb``
     - 0.0004
     - 0.0004
     - 0.00001
     - 0.000003
     - 0.0002
     - 0.00005
     - 0.0013
     - 0.25
   * - ``top_common_lsb``
     - 0.023
     - 0.000
     - 0.000
     - 0.001
     - 0.002
     - 0.019
     - -0.139
     -

Preamplifier (``preamp``, schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``settle_ns`` is the small-signal settling to 0.1%, ln(1000) time constants of the ``.ac`` bandwidth (see Comparator, Results).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - Limit
   * - ``itail_ua``
     - 12.7
     - 10.9
     - 15.3
     - 14.8
     - 9.8
     -
   * - ``tail_vds_v``
     - 0.329
     - 0.281
     - 0.343
     - 0.249
     - 0.365
     -
   * - ``out_cm_v``
     - 0.90
     - 1.53
     - 0.94
     - 1.03
     - 1.40
     -
   * - ``gain_db``
     - 21.3
     - 20.6
     - 20.7
     - 22.3
     - 19.8
     -
   * - ``bw_mhz``
     - 36.2
     - 61.3
     - 50.9
     - 56.7
     - 39.2
     -
   * - ``settle_ns``
     - 30.4
     - 17.9
     - 21.6
     - 19.4
     - 28.1
     - 31
   * - ``cin_ff``
     - 381
     - 392
     - 384
     - 410
     - 363
     -
   * - ``noise_uv`` (estimate from ``.noise``)
     - 208
     - 176
     - 229
     - 155
     - 235
     -

Comparator (``comparator_offset``, extracted DAC)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offsets are those of the nominal circuit, found by bisection to 0.016 mV. The noise at the converter input is ``preamp.noise_uv`` divided by ``attenuation`` at the same crossing, an estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - Limit
   * - ``attenuation``
     - 0.759
     - 0.648
     - 0.651
     - 0.641
     - 0.766
     -
   * - ``offset_mv``
     - 0.008
     - 0.008
     - 0.055
     - -0.008
     - 0.008
     -
   * - ``latch_offset_mv``
     - 0.029
     - 0.029
     - 0.029
     - -0.029
     - -0.029
     -
   * - ``latch_cm_v``
     - 0.90
     - 1.53
     - 0.94
     - 1.03
     - 1.40
     -
   * - ``resolve_ns``
     - 3.84
     - 0.81
     - 2.75
     - 3.51
     - 1.06
     - 31
   * - noise at the converter input (uV rms)
     - 274
     - 271
     - 352
     - 242
     - 308
     - 600

DAC steps and settling (``dac_nodes``, extracted DAC)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slowest node is the largest of the eleven settling figures of the testbench (see Sampler and capacitor DAC, DAC settling).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ss_cold_dvdd_low
     - ss_cold_dvdd_high
     - Limit
   * - ``step_error_lsb``
     - -0.0199
     - -0.0313
     - -0.0320
     - -0.0312
     - -0.0188
     - -0.0191
     - -0.0188
     - -0.1 to 0.1
   * - ``gain_b8``
     - 0.890
     - 0.830
     - 0.829
     - 0.829
     - 0.892
     - 0.891
     - 0.891
     -
   * - ``settle_b8_ns``
     - 5.4
     - 4.7
     - 3.9
     - 8.1
     - 3.4
     - 9.8
     - 9.7
     - 31
   * - slowest node (ns)
     - 10.2 (bit 7)
     - 7.5 (bit 6)
     - 6.3 (bit 7)
     - 13.8 (bit 3)
     - 5.5 (bit 7)
     - 15.0 (bit 6)
     - 15.0 (bit 6)
     - 31
   * - ``charge_reset_fc``
     - 3115
     - 2715
     - 2606
     - 2674
     - 3161
     - 3146
     - 3140
     -

Bias (``bias_startup``, schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - Limit
   * - ``settle_us``
     - 0.63
     - 0.43
     - 0.51
     - 0.52
     - 0.55
     - 1.0
   * - ``vcm_v``
     - 0.954
     - 0.956
     - 0.950
     - 0.964
     - 0.948
     - 0.9 to 1.0
   * - ``vcm_recover_ns``
     - 204
     - 69
     - 183
     - 53
     - 129
     - 312
   * - ``itail_ua``
     - 12.7
     - 10.9
     - 15.3
     - 14.8
     - 9.8
     -
   * - ``bias_uw``
     - 23.0
     - 26.6
     - 28.9
     - 27.5
     - 22.9
     -

Logic (``logic_cosim``, co-simulation view)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_cold_dvdd_low
     - ss_cold_dvdd_high
     - Limit
   * - ``code_first``
     - 585
     - 585
     - 585
     - 585
     - 585
     - 585
   * - ``code_second``
     - 146
     - 146
     - 146
     - 146
     - 146
     -
   * - ``valid_pulses``
     - 4
     - 4
     - 4
     - 4
     - 4
     - 4
   * - ``cosim_unknowns``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``wake_s`` (us)
     - 2.0237
     - 2.0231
     - 2.0233
     - 2.0237
     - 2.0240
     -

Full-scale input (``conversion_fullscale``, extracted DAC)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Eight conversions alternate between the centres of codes 4 and 1019, so every sample swings the input from one end of full scale to the other. The ff_hot column comes from ``make fullscale``. The other three columns come from one hand run, not kept, at the crossings where the plates have least room below ``avdd`` or where ``sampler_track`` read the least headroom (``signoff sim tb/crossings.toml conversion_fullscale --corner ff_hot_low,ss_hot,ss_cold_dvdd_high --at fullscale=1 --samples 0 -j 3``).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot
     - ff_hot_low
     - ss_hot
     - ss_cold_dvdd_high
     - Limit
   * - codes
     - 4, 1019 (x4)
     - 4, 1019 (x4)
     - 4, 1019 (x4)
     - 4, 1019 (x4)
     -
   * - ``error_lsb``
     - 0
     - 0
     - 0
     - 0
     - 2
   * - ``top_min_v``
     - 0.537
     - 0.540
     - 0.473
     - 0.379
     - at least 0
   * - ``top_max_v``
     - 1.422
     - 1.426
     - 1.469
     - 1.461
     -
   * - ``top_headroom_v``
     - 0.558
     - 0.194
     - 0.151
     - 0.159
     - at least 0
   * - ``tail_vds_min_v``
     - 0.106
     - 0.214
     - 0.135
     - 0.203
     -
   * - ``track_error_lsb``
     - 0.00003
     - 0.00001
     - 0.0004
     - 0.0009
     -
   * - ``wake_us``
     - 2.036
     - 2.036
     - 2.036
     - 2.036
     - 3
   * - ``cosim_unknowns``
     - 0
     - 0
     - 0
     - 0
     - 0

Margins
-------

The preamplifier's settling is the closest figure to its limit. At ss_hot it is 30.4 ns against 31 ns, as the Comparator page already records. At ff_hot_rc_high it is 28.1 ns, because the high resistors lower the constant-gm bias to 9.8 uA and raise the loads, which takes the bandwidth down to 39.2 MHz. The figure is the small-signal bound, and the hand run of the converter at ss_hot with a full-scale input read every code exactly.

At ff_hot_low the off top-plate switches leak 2.665 nA from the plate that ``sampler_ron`` holds 0.55 V above ``vcm``, which is only 115 mV below ``avdd``, against 0.018 nA at ff_hot. Held through all ten decisions (625 ns) that current would move 1.67 fC, about 0.5 LSB on a top plate, about as much as the plan gives to charge injection and reference settling (Budgets). The converter never holds a plate there. The highest plate comes after the reset to mid-scale, and every decision brings the plates closer to ``vcm``. The hand run with a full-scale input at ff_hot_low read every code exactly, with its highest plate 194 mV below ``avdd``.

The low-capacitance crossings have the smallest top-plate attenuation (0.641 to 0.651, against 0.652 at ff_hot in the Comparator mismatch record), so the comparator's offset and noise count more at the converter input. The noise there is at most 352 uV rms (ff_hot_low) against 0.6 mV. The offset sigma was not run at the crossings. The ff_hot record (1.139 mV, extracted DAC) has about the same attenuation as ff_hot_low, so the sigma there should be close to it, against 1.5 mV. That is an estimate and not a run.

The least headroom at the start of a track is 0.292 V, at ss_cold_dvdd_high, against 0.353 V at ss_cold (Sampler and capacitor DAC, Start of a track). The weak pull-down of ``gate_p`` has its gate on ``smp`` from a kit buffer on ``dvdd``, so a higher ``dvdd`` opens the pfets of the rising side sooner (``gate_p`` 90% on after 52.4 ns against 55.8 ns at ss_cold). In the converter the highest plate comes during the conversion, and the full-scale runs left 0.151 V at ss_hot and 0.159 V at ss_cold_dvdd_high.

Not run
-------

The crossings ran without mismatch, so the offset sigma and ``dc_levels_mismatch`` were not run at any crossing. ``conversion`` with the eight levels, ``conversion_gates`` and ``pd_current`` were not run at the crossings, and ``conversion_fullscale`` only at the four corners above.

Cost
----

CPU time of each ngspice run was read from ``/proc`` every 2 s, so each may be short by up to 2 s, and some runs under 2 s were not seen at all. The totals are the user and system time of the whole command under ``/usr/bin/time``, signoff's own work included. Other simulations shared the 8 cores during part of these runs.

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - CPU time each
     - Peak memory
   * - ``logic_cosim``
     - 5
     - 54 to 74 s
     - 403 MB
   * - ``comparator_offset``
     - 5
     - 50 to 61 s
     - 230 MB
   * - ``dac_nodes``
     - 7
     - 7 to 10 s
     - 454 MB
   * - ``sampler_track``
     - 7
     - 6 to 9 s
     - 207 MB
   * - ``bias_startup``
     - 5
     - 1 to 3 s
     - 45 MB
   * - ``sampler_ron``, ``preamp``
     - 12
     - under 2 s
     - 62 MB
   * - ``conversion_fullscale``
     - 4
     - 233 to 265 s
     - 574 MB

``make crossings CROSSING_JOBS=3`` took 4 min 38 s of wall time and 759 s of CPU for its 41 runs. ``make fullscale`` took 4 min 25 s and 266 s. The hand run of ``conversion_fullscale`` at three crossings took 4 min 31 s and 743 s on three cores.
