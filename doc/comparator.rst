Comparator
==========

The comparator (``comparator``) is a resistively loaded preamplifier (``preamp``) ahead of a PMOS-input StrongARM latch (``latch``). The preamplifier takes the two top plates of the DAC at ``vcm`` (0.6 to 0.7 V), gives a gain of about 7, and shifts the signal down to an output common mode of 0.45 to 0.7 V, where the PMOS input pair of the latch has full gate drive. The latch evaluates while ``clk`` is high and resets while it is low. A NAND set-reset latch behind it holds the decision through reset, so the logic can sample it on the next rising edge of its own clock. The cell is hand-written SPICE that joins the two leaf schematics and adds estimated wire loads (5 fF on each preamplifier output, 3 fF on each comparator output).

``outp`` is driven to ``avdd`` when ``inp`` is above ``inn``. In the converter ``inp`` is ``topn`` and ``inn`` is ``topp``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - differential input at ``vcm``
   * - ``clk``
     - in
     - latch clock, high to evaluate, low to reset
   * - ``vbp``
     - in
     - gate of the preamplifier tail, from ``bias``; at ``avdd`` the preamplifier is off
   * - ``outp``, ``outn``
     - out
     - decision at ``avdd`` and ``avss`` levels, held while ``clk`` is low; each drives one ``sky130_fd_sc_hd__buf_2`` input
   * - ``avdd``, ``avss``
     - supply
     - analog supply

The leaf cells keep the same names. ``preamp`` has the ports ``inp inn outp outn vbp avdd avss`` and ``latch`` has ``inp inn clk outp outn avdd avss``.

Preamplifier
------------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - tail, pfet_01v8
     - W = 36 um (9 fingers), L = 2 um
     - nine units of the bias mirror, about 12 uA at tt; long channel for output resistance
   * - input pair, pfet_01v8_lvt
     - W = 40 um (8 fingers), L = 1 um
     - well on the common source (``tail``) so the tail keeps 0.28 V of drain-source voltage at ss_cold with a 0.67 V input; near weak inversion for gm/Id; 40 um2 for matching
   * - loads, res_high_po
     - W = 0.35 um, L = 90 um (about 83 kohm)
     - 6 uA per side puts the output common mode near 0.55 V at tt

The gain of a resistor-loaded pair is gm/Id times the drop across the load, so it is bounded by the output common mode that the latch accepts. The lvt pair reaches a gm/Id of about 15 here, which gives 15 to 17 dB.

Latch
-----

The clock is inverted inside the cell. The inverted clock drives the PMOS tail switch and the four NMOS reset switches, which hold both internal nodes (``xa``, ``xb``) and both outputs (``oa``, ``ob``) at ``avss`` while ``clk`` is low, so the latch draws only leakage between decisions. The tail switch (8/0.5 um) and the set-reset latch's pfets (1/0.5 um) have long channels to hold that leakage to a few nA at ff_hot (see Latch leakage in power-down). The input pair (pfet_01v8, W = 4 um, L = 0.3 um) has 1.2 um2 per device, so its offset is divided by the preamplifier's gain. ``oa`` and ``ob`` each drive one inverter, and the inverters drive the set-reset latch. The inverters keep the load on ``oa`` and ``ob`` equal whatever the set-reset latch holds (see Latch memory).

Results
-------

All figures come from the schematic, one run per corner with ``signoff sim``. Noise is an estimate from ``.noise`` of the preamplifier with the latch in reset as its load: the output noise integrated from 1 kHz to 100 GHz, divided by the low-frequency gain. The latch's own noise is not included.

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench
     - tt
     - ss_cold
     - ff_hot
   * - tail current (uA)
     - ``preamp``
     - 12.1
     - 9.2
     - 16.6
   * - tail source-drain voltage (V)
     - ``preamp``
     - 0.67
     - 0.28
     - 1.05
   * - output common mode (V)
     - ``preamp``
     - 0.55
     - 0.44
     - 0.69
   * - gain (dB)
     - ``preamp``
     - 17.0
     - 17.0
     - 14.9
   * - bandwidth (MHz)
     - ``preamp``
     - 100
     - 93
     - 132
   * - settling to 0.1% (ns)
     - ``preamp``
     - 11.0
     - 11.8
     - 8.3
   * - input-referred noise (uV rms, estimate from .noise)
     - ``preamp``
     - 225
     - 185
     - 287
   * - systematic offset (mV)
     - ``comparator_offset``
     - -0.25
     - -0.06
     - 0.33
   * - hysteresis (mV)
     - ``comparator_offset``
     - 0.24
     - 0.26
     - -1.33
   * - resolution at 0.1 mV (ns)
     - ``comparator_offset``
     - 1.3
     - 4.0
     - 1.1
   * - output sign
     - ``comparator_offset``
     - right
     - right
     - right

The offset, hysteresis and resolution rows come from runs after the latch's long-channel change. At ff_hot the rising and falling thresholds cross (negative hysteresis), so a decision there leans up to 0.7 mV away from the previous one, which stays inside the 2.3 mV systematic budget.

At ss_cold the tail's saturation voltage is 0.11 V against 0.28 V across it, from an operating point of the same testbench.

The ``preamp`` testbench drives ``vbp`` from ``bias``, centres the input on the bias cell's own ``vcm`` through 100 ohm, and loads the outputs with the latch in reset. Its tail current is read from a meter on the preamplifier's own supply. The gain and bandwidth come from ``.ac``, and settling is ln(1000) time constants of that bandwidth.

The ``comparator_offset`` testbench clocks the comparator at 16 MHz through 50 ohm with 1 ns edges, drives it from 1.4 pF on each input (the top plates) through 100 ohm, and loads each output with a ``sky130_fd_sc_hd__buf_2``. The differential input ramps from -10 mV to +10 mV and back in 0.2 mV steps per decision. The offset is the mean of the inputs at which ``outp`` rises and falls, and the hysteresis is their difference. The input is then held at that threshold with 0.1 mV (0.04 LSB) either side, flipping every decision, and the resolution time runs from ``clk`` rising to ``oa`` and ``ob`` standing 80% of ``avdd`` apart, worst over 36 decisions. The testbench runs with a 0.2 ns time step (see Decision time step).

Not yet run: the offset under mismatch (sigma), the crossings outside the three corners, and the current while ``clk`` stays low alone, which the converter's power-down testbench counts.
