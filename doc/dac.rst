Sampler and capacitor DAC
=========================

Design
------

The input is sampled on the bottom plates of two arrays of 512 unit capacitors, one per side. Each unit is a ``sky130_fd_pr__cap_mim_m3_1`` of 1.0 um by 1.0 um drawn, about 2.6 fF, with its top plate (``c0``) on ``topp`` or ``topn``. Every array is split into the 18 bottom-plate nodes listed below, so each bit has a high half that is reset to ``vref`` and a low half that is reset to ``avss``.

.. list-table::
   :header-rows: 1

   * - Node index
     - Contents
     - Units
     - Reset after sampling
   * - 17 to 10
     - high half of bit 8 to bit 1
     - 128 to 1
     - ``vref``
   * - 9 to 2
     - low half of bit 8 to bit 1
     - 128 to 1
     - ``avss``
   * - 1
     - LSB unit
     - 1
     - ``avss``
   * - 0
     - dummy unit
     - 1
     - ``vref``, never switched

While tracking, ``sampler`` connects every bottom-plate node of a side to its input through a CMOS transmission gate, and holds both top plates at ``vcm`` with a short between them. The top-plate switches open first, on the falling edge of ``tsmp``, which sets the sampling instant. The input gates open when ``smp`` falls, one gate later, and half a clock cycle after the sampling instant the bottom plates are driven to the split reset state by ``cdac``. During conversion each node is driven by its own pull-up to ``vref`` (gate ``up_b_*``, active low) and pull-down to ``avss`` (gate ``down_*``, active high).

Outside a conversion ``tsmp`` stays high, so the top plates sit on ``vcm``. In power-down the bias holds ``vcm`` at ``avss``, so both top plates are held at ``avss`` like the bottom plates, and no plate floats. After the release the input gates track the input through the 16-cycle wait, while ``vcm`` comes up with the plates on it, so the first track of a burst starts with the bottom plates already on the input and no plate jumps by the input's common mode (see First track after wake-up).

The transmission gates are built from unit legs of ``nfet_01v8_lvt`` (W = 2 um, L = 0.5 um) and ``pfet_01v8_lvt`` (W = 4 um, L = 0.35 um). A node gets one leg per 16 unit capacitors, and one leg when it holds fewer, so every node of 16 units or more tracks with the same time constant. The wells are on ``avss`` and ``avdd``. Standard-threshold devices would leave a dead band between about 0.8 V and 1.1 V at ss_cold, which is why lvt devices are used.

The top-plate switches are transmission gates of ``nfet_01v8_lvt`` and ``pfet_01v8_lvt``, one from each top plate to ``vcm`` and one across the plates. With ``vcm`` at 0.95 V an nfet whose gate is at 1.62 V has 0.67 V of gate drive against a threshold that body effect raises to about 0.66 V at ss_cold, so a standard or lvt nfet alone does not conduct there, and the pfets carry the current at ss_cold. The pfets are 1 um long, because at ff_hot and the 1.62 V crossing an off 0.35 um pfet_01v8_lvt with a plate 70 mV below its gate leaks about 0.4 uA per 10 um, and 1 um cuts that by a factor of about 100 (hand operating points, not kept). Their gates come from an inverter on ``avdd`` inside the cell (``tsmp_b``), which keeps the sampler's ports unchanged. In the off state every device sees at least 0.35 V of reverse gate drive, because the plates stay between 0.33 V and 1.47 V, so the switches hold the plates through the ten decisions.

The switches are kept small although the excursion of the plates at the start of a track would call for large ones, because the channel charge that they release at the sampling instant divides between the two plates by the impedance behind each plate, which includes the on-resistance of the input gates and so depends on the input. A short of 40 um by 1 um read the outer levels 1 LSB wide of their codes at tt (see Top-plate switch charge).

The pull-ups are minimum-length ``pfet_01v8`` devices with their wells on ``vref``. Their gates swing from ``dvdd`` to ``avss``, so at ss_cold they have only about 0.2 V of overdrive. A well on ``avdd`` would add body effect and roughly halve that overdrive. The pull-downs see the full ``dvdd`` gate drive and are far stronger per micrometre.

The reference is decoupled inside ``cdac`` by eight ``nfet_01v8`` gate capacitors of 20 um by 10 um, about 13 pF in all. The bench's 10 ohm reference source and this capacitance have a time constant near 0.13 ns.

Ports
-----

``sampler``

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vinp``, ``vinn``
     - analog in
     - differential input, 0 to 1.2 V each
   * - ``vcm``
     - analog in
     - top-plate common mode from ``bias``
   * - ``topp``, ``topn``
     - analog
     - DAC top plates
   * - ``smp``, ``smp_b``
     - in
     - input gates on while ``smp`` is high and ``smp_b`` is low
   * - ``tsmp``
     - in
     - top-plate switches and the top-plate short on while high; high outside a conversion
   * - ``botp_17`` to ``botp_0``, ``botn_17`` to ``botn_0``
     - analog
     - bottom-plate nodes
   * - ``avdd``, ``avss``
     - supply
     - analog supply, PMOS and NMOS wells

``cdac``

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``topp``, ``topn``
     - analog
     - top plates, to the comparator
   * - ``botp_17`` to ``botp_0``, ``botn_17`` to ``botn_0``
     - analog
     - bottom-plate nodes, shared with ``sampler``
   * - ``up_b_p_17`` to ``up_b_p_0``, ``up_b_n_17`` to ``up_b_n_0``
     - in
     - pull-up to ``vref``, active low, at ``dvdd`` when off
   * - ``down_p_17`` to ``down_p_0``, ``down_n_17`` to ``down_n_0``
     - in
     - pull-down to ``avss``, active high
   * - ``vref``
     - analog in
     - 1.2 V reference
   * - ``avdd``
     - supply
     - not used inside ``cdac``
   * - ``avss``
     - supply
     - ground, pull-downs and decoupling

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - input gate, unit leg
     - nfet_01v8_lvt 2/0.5, pfet_01v8_lvt 4/0.35
     - even part of the on-resistance on the 128-unit node 149 ohm at ss_cold, against about 300 ohm
   * - input gate, 128-unit node
     - 8 legs (16 um and 32 um, nf = 8)
     - one leg per 16 units keeps the time constant equal across nodes
   * - top-plate switches to ``vcm``
     - nfet_01v8_lvt 4/0.15 and pfet_01v8_lvt 10/1
     - common-mode path; 9.2 kohm at ss_cold, 450 ohm at ff_hot
   * - top-plate short
     - nfet_01v8_lvt 8/0.15 and pfet_01v8_lvt 10/1
     - carries the differential current of each track; small, so that its channel charge moves no code
   * - ``tsmp_b`` inverter
     - pfet_01v8 8/0.5, nfet_01v8 4/0.15
     - drives about 0.25 pF of pfet gates; L = 0.5 um holds its leakage in power-down, when ``tsmp`` is high
   * - pull-up
     - pfet_01v8, W = units/16 um (8 um on 128 units), 0.42 um at least, L = 0.15 um
     - bit-8 half settles in under 10 ns at ss_cold, against 31 ns
   * - pull-down
     - nfet_01v8, W = units/128 um (1 um on 128 units), 0.42 um at least, L = 0.15 um
     - full gate drive, so a small device settles faster than the pull-up
   * - reference decoupling
     - 8 x nfet_01v8 20/10
     - about 13 pF, holds ``vref`` through the bit-8 charge
   * - wire loads
     - 25 fF per top plate, 2 fF plus 0.2 fF per unit on each bottom node, 20 fF on each input, 5 fF on ``vcm``
     - estimates until the array is drawn

The gate loads that the logic drives are largest on the sampler. ``smp`` carries 160 um and ``smp_b`` 320 um of lvt gate width in all, about 0.7 pF and 1 pF. In ``dac_nodes`` a ``sky130_fd_sc_hd__buf_2`` takes ``smp`` from 1.5 V to 0.2 V in 0.9 ns at tt, and ``smp_b`` from 0.2 V to 1.4 V in 2.5 ns at ss_cold.

The even-part bound of the Capacitor array section in the architecture is stated for one resistance in series with the whole 1.35 pF side. Because every node of 16 units or more has the same time constant, the 128-unit node alone is held to that bound here, which leaves a margin of about a factor of 4.

Results
-------

Every figure below comes from the schematic netlists (``build/cells/sampler.spice`` and ``build/cells/cdac.spice``), run with ``signoff sim signoff/sar_adc.toml BENCH --corner CORNER``. No mismatch sample, crossing corner or extracted layout has been run.

Sampler on-resistance (``sampler_ron``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both terminals of a gate are held at the same voltage, swept from 0 to 1.2 V, and 1 mV is applied across it. The even part at x is (R(0.6 + x) + R(0.6 - x))/2 - R(0.6), and the figure is its largest magnitude.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ron_max_ohm``
     - ``ron_min_ohm``
     - ``ron_even_ohm``
     - one leg, max
     - one leg, min
     - one leg, even part
   * - tt
     - 272.9
     - 128.6
     - 28.4
     - 2183
     - 1029
     - 227.6
   * - ss_cold
     - 704.9
     - 113.6
     - 149.3
     - 5785
     - 911
     - 1256
   * - ff_hot
     - 200.0
     - 147.4
     - 9.9
     - 1593
     - 1177
     - 77.7

The same testbench then holds ``vcm`` at 0.955 V with both top plates on meters. With ``tsmp`` high it puts both plates 1 mV above ``vcm`` for the switches to ``vcm``, then 1 mV apart for the short. With ``tsmp`` low it puts the plates 0.55 V either side of ``vcm``, as after the reset at full scale, and reads the current into each plate. These figures come from the same runs as the table above (``signoff sim signoff/sar_adc.toml sampler_ron --corner tt,ss_cold,ff_hot``).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ron_top_vcm_ohm``
     - ``ron_top_short_ohm``
     - ``leak_top_p_na``
     - ``leak_top_n_na``
   * - tt
     - 1001
     - 556
     - 0.002
     - 0.002
   * - ss_cold
     - 9161
     - 8920
     - 0.003
     - 0.002
   * - ff_hot
     - 449
     - 239
     - 0.018
     - 0.023

At ff_hot 0.023 nA over ten decisions (625 ns) moves 0.014 fC, about 0.004 LSB on a top plate.

Top plates in the converter (``conversion``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``conversion`` prints the lowest top plate from the first sampling instant after the release, which it finds as the first falling edge of ``tsmp`` after ``pd`` falls, and the highest top plate from the release on, so that the start of every track, the first included, is covered. Runs: ``signoff sim signoff/sar_adc.toml conversion --corner tt,ss_cold,ff_hot --samples 0``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - first sampling instant (us)
     - 1.480
     - 1.480
     - 1.480
   * - ``top_min_v`` (V)
     - 0.471
     - 0.328
     - 0.525
   * - ``top_max_v`` (V)
     - 1.452
     - 1.463
     - 1.441
   * - ``avdd`` (V)
     - 1.80
     - 1.62
     - 1.98

The switches to ``vcm`` have 9.2 kohm at ss_cold, so they cannot hold the plates against a fast step of the bottom plates. What keeps the plates inside the supplies in these runs is that the bottom plates move only by the change of the input from one sample to the next: at the end of a conversion the mean of each side's bottom plates equals the input that it sampled. An input that swings from one end of full scale to the other between two samples moves each side's bottom plates by up to 1.2 V, and at ss_cold that would carry a plate above ``avdd``, as the first track did before the wait tracked the input (1.707 V at ss_cold, see First track after wake-up). That case is not in the testbenches.

Leakage of the input gates at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

During conversion an lvt input gate whose bottom-plate node sits at ``avss`` while its input is higher leaks through its nfet, which has its gate and source both at ``avss``, about 0.1 uA per um at ff_hot. The pull-downs of ``cdac`` are 1 um on 128 units and hold such a node about 1.4 mV above ``avss``, and every node of 16 units or more has the same ratio of leg width to pull-down width. A hand deck (not kept) that tracks the centre of code 42 or 981 through the sampler, opens the top-plate switches and then sets the DAC straight to the code's final state read the decision threshold of code 42 1.0 LSB toward mid-scale at ff_hot and 0.1 LSB at tt. With ideal 50 ohm switches in place of the drivers it read 0.4 LSB at ff_hot, so about 0.6 LSB of it comes through the drivers, and the rest from the top-plate switches. ``conversion`` nevertheless reads all eight levels exactly at ff_hot, and with mismatch the worst level there is 1 LSB off, so the hand deck and the converter disagree by more than half an LSB, and the cause of that difference has not been found. Either way the effect takes a large part of the 0.5 LSB that the plan gives to charge injection and reference settling at ff_hot, and stronger pull-downs in ``cdac`` would remove the part that comes through the drivers.

DAC steps (``dac_nodes``, tt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck tracks a zero differential input, samples it, resets to the split state and then switches bit 8 to bit 1 and the LSB unit with the decisions 1, 0, 1, 0, 1, 0, 1, 0, 1. Every control is driven by a ``sky130_fd_sc_hd__buf_2`` on ``dvdd``, the reference comes through 10 ohm, and each top plate carries an estimated 20 fF for the preamplifier input. The step is the change of v(topp) - v(topn) from 0.5 ns before the edge to 60 ns after it. The expected value is 2^k VREF Cu / Ctot without the top-plate parasitics, so the gain shows their attenuation.

.. list-table::
   :header-rows: 1

   * - Bit
     - Expected (mV)
     - ``step_*_mv``
     - ``gain_*``
   * - 8
     - 600.0
     - 578.98
     - 0.9650
   * - 7
     - -300.0
     - -289.49
     - 0.9650
   * - 6
     - 150.0
     - 144.75
     - 0.9650
   * - 5
     - -75.0
     - -72.37
     - 0.9650
   * - 4
     - 37.5
     - 36.19
     - 0.9649
   * - 3
     - -18.75
     - -18.09
     - 0.9649
   * - 2
     - 9.375
     - 9.046
     - 0.9649
   * - 1
     - -4.688
     - -4.523
     - 0.9649
   * - LSB unit
     - 2.344
     - 2.262
     - 0.9653

Every bit has the expected sign and the same gain within 0.05%. The gain is 0.973 at ss_cold and 0.954 at ff_hot, where the MIM capacitance is high and low against the fixed estimated parasitics.

DAC settling (``dac_nodes``, ss_cold)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Settling is the time from the control edge at the buffer input until the top plates stay within 0.25 LSB (0.586 mV) of their value 60 ns after the edge. The per-side figures of bit 8 use half of that band, 0.293 mV. The limit is 31 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold (ns)
     - tt (ns)
     - ff_hot (ns)
   * - ``settle_b8_ns``
     - 7.90
     - 2.64
     - 1.68
   * - ``settle_b8_p_ns`` (low half pulled up)
     - 9.49
     - 2.67
     - 1.88
   * - ``settle_b8_n_ns`` (high half pulled down)
     - 5.74
     - 2.77
     - 1.65
   * - ``settle_b7_ns``
     - 7.18
     - 2.90
     - 1.87
   * - ``settle_b6_ns``
     - 5.93
     - 2.71
     - 1.72
   * - ``settle_b1_ns``
     - 1.57
     - 1.10
     - 0.86
   * - ``settle_lsb_ns``
     - 1.59
     - 1.07
     - 0.65

Reference charge (``dac_nodes``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Charge drawn from the reference source, from each switching edge to the next, for the decision pattern above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (fC)
     - ss_cold (fC)
     - ff_hot (fC)
   * - ``charge_reset_fc``
     - 1077.9
     - 1293.7
     - 887.6
   * - ``charge_b8_fc``
     - 273.4
     - 332.5
     - 222.6
   * - ``charge_b7_fc``
     - 286.3
     - 358.3
     - 222.6
   * - ``charge_b6_fc``
     - 85.0
     - 102.2
     - 69.0
   * - ``charge_b5_fc``
     - 76.9
     - 98.0
     - 61.2
   * - ``charge_b4_fc``
     - 25.4
     - 31.3
     - 22.1
   * - ``charge_b3_fc``
     - 24.7
     - 30.3
     - 20.8
   * - ``charge_b2_fc``
     - 11.9
     - 13.1
     - 11.0
   * - ``charge_b1_fc``
     - 11.7
     - 12.8
     - 10.7
   * - ``charge_lsb_fc``
     - 8.4
     - 8.9
     - 8.6

At tt the conversion draws 1.88 pC, which is 2.3 uW at 1 MS/s for a mid-scale input.

Run cost
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time per corner
     - Peak memory
   * - ``sampler_ron``
     - 2 s
     - 104 MB
   * - ``dac_nodes``
     - 7 to 9 s
     - 418 MB

Netlists
--------

``xschem/sampler.sch`` is typed out by ``scripts/sampler_sch.py`` and netlisted by the Makefile. ``cells/cdac.spice`` and its build copy are typed out by ``scripts/cdac.py``, and ``tb/dac_nodes.sp`` by ``scripts/dac_nodes.py``. ``tests/test_dac_netlists.py`` checks that the committed files match their scripts, the unit count of every node and the port order.
