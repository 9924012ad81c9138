Bias
====

The bias cell (``bias``) is a beta multiplier with a ``res_high_po`` resistor, a start-up branch and a power-down input. It gives the preamplifier's NMOS tail its gate voltage ``vbn`` and the top plates their common mode ``vcm``.

The core is an NMOS pair in the ratio K = 4 with 64.5 kohm in the source of the wider device, and a PMOS mirror of long-channel units, about 1.4 uA a branch at tt. The current follows the constant-gm law, so the preamplifier's gm tracks the resistor. ``vbn`` is the gate of the core's own diode (1 um x 4 um), and the preamplifier's tail is nine of that unit.

``vcm`` is derived from ``vref``, the 1.2 V reference that the bench supplies. Five equal ``res_high_po`` units divide it to a tap at 4/5 of ``vref``, 0.96 V, so the level depends on a resistor ratio alone and not on process, temperature or supply. A pfet_01v8_lvt replica (M6) carries one mirror unit from the tap down to its gate and drain, ``gp``, and the output follower (M9) has six fingers of the replica's size at six units of current, so its source, ``vcm``, sits at the tap less the small difference of their drain voltages. Both have their wells on their own sources, so neither sees body effect. A mirror unit (M5) supplies the replica's current into the tap, so the divider carries only the difference between M5 and the replica's sink (M7). The follower sinks the top plates' charge when they push ``vcm`` up, and six mirror units (M8) source it when they pull ``vcm`` down and charge the top plates at wake-up. Gate capacitors on ``tap`` and ``gp`` keep a kick on ``vcm`` from coupling through the follower's large gate into its own reference (see vcm follower ringing).

An NMOS follower with its gate one threshold above ``vcm`` would need 1.6 V at ss_cold, which the 1.62 V supply cannot give, so the output stage is a pfet follower.

The start-up branch is a weak PMOS pair (L = 20 um each, gates on ``pd``) that lifts node ``su`` while the core is off, and ``su`` turns on an NMOS that pulls the PMOS mirror's gate down. Once the core runs, ``vbn`` pulls ``su`` back below 10 mV. With ``pd`` high, the mirror's gate is pulled to ``avdd``, ``vbn``, ``vcm`` and ``su`` to ``avss``, the divider is cut off at its foot, and the start-up pull-up is off.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``pd``
     - in
     - power-down, active high, at ``avdd`` levels
   * - ``vref``
     - in
     - reference, 1.2 V, for the ``vcm`` divider; draws about 2 uA, none in power-down
   * - ``vbn``
     - out
     - gate of the preamplifier tail; nine units give 12 uA at tt; at ``avss`` in power-down
   * - ``vcm``
     - out
     - top-plate common mode, 0.95 to 0.96 V; at ``avss`` in power-down
   * - ``avdd``, ``avss``
     - supply
     - analog supply

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - M1, nfet_01v8 diode
     - W = 1 um, L = 4 um
     - unit of the NMOS pair and of the preamplifier tail, long for threshold matching
   * - M2, nfet_01v8
     - W = 4 um (4 fingers), L = 4 um
     - K = 4
   * - R1, res_high_po
     - W = 0.35 um, L = 70 um
     - 64.5 kohm sets about 1.4 uA
   * - M3, M4, M5, pfet_01v8
     - W = 4 um, L = 2 um
     - mirror unit
   * - R2 to R6, res_high_po
     - W = 0.35 um, L = 120 um each
     - five equal units of about 120 kohm, tap at 4/5 of ``vref``; 2 uA from ``vref``
   * - M21, nfet_01v8
     - W = 4 um (2 fingers), L = 0.5 um
     - cuts the divider in power-down; its on-resistance is about 0.2% of the lower leg
   * - M6, pfet_01v8_lvt replica
     - W = 7 um, L = 1 um
     - lvt, so ``gp`` keeps 0.26 V for M7 at ss_cold
   * - M7, nfet_01v8
     - W = 1 um, L = 4 um
     - replica current, one unit
   * - M8, pfet_01v8
     - W = 24 um (6 fingers), L = 2 um
     - six units: charges about 3.6 pF of top plates to ``vcm`` within 0.6 us of the release at ss_cold
   * - M9, pfet_01v8_lvt follower
     - W = 42 um (6 fingers of 7 um), L = 1 um
     - the replica's density at six units
   * - M22, M23, gate capacitors
     - W = 10 um, L = 10 um
     - about 0.8 pF each on ``tap`` and ``gp``
   * - M16, M17, pfet_01v8
     - W = 0.42 um, L = 20 um each
     - start-up pull-up, long to keep its standing current near 0.1 uA
   * - power-down switches
     - W = 1 um, L = 0.5 um to 1 um
     - off in normal operation, with no current path when on

Results
-------

All figures come from the schematic, from ``bias_startup`` at each corner with ``signoff sim signoff/sar_adc.toml bias_startup --corner tt,ss_cold,ff_hot``. The testbench loads the cell with the preamplifier (inputs at ``vcm`` through 100 ohm) and with two 1.4 pF ``cap_mim_m3_1`` top plates on ``vcm``, which stand for the top plates that the closed top-plate switches hold on ``vcm`` from power-down to the first sampling instant. It releases ``pd`` at 1 us (50 ohm, 1 ns edges), steps the far plates of both capacitors from ``avss`` to 0.6 V at 4 us, and then ramps the supply from 0 V in 100 us with ``pd`` low.

The tail current is read as the drop across the preamplifier's loads, because the supply meter drifted by several percent at ss_cold with every node voltage constant (see Supply meter drift). The start-up time is the last time that drop lies outside 5% of its settled value, counted from the release and from the end of the supply ramp, and ``settle_us`` is the worse of the two. The preamplifier's inputs sit at ``vcm``, so its tail current settles only once ``vcm`` has charged the plates, which is what the first conversion sees. If the drop never exceeds 0.1 V, which is a tail current near 1 uA, the bias has not started, and the testbench prints the length of the window instead (3 us after the release, 6 us after the ramp). ``vcm`` recovery is the last time ``vcm`` lies more than 2 mV from its settled value after the step.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``settle_us`` (limit 1.0 us)
     - 0.52
     - 0.62
     - 0.48
   * - start-up after the supply ramp
     - settled before the end
     - settled before the end
     - settled before the end
   * - ``vcm_v`` (V)
     - 0.955
     - 0.960
     - 0.951
   * - ``vcm`` recovery from a 0.6 V step on both plates (ns, within the 312 ns track)
     - 87
     - 96
     - 158
   * - tail current (uA)
     - 11.9
     - 9.3
     - 15.8
   * - bias, ``vcm`` and divider power (uW)
     - 24.8
     - 17.5
     - 36.2

At tt the cell draws 24.8 uW against 11 uW in the power budget, 22.4 uW of it from ``avdd`` and 2.4 uW from ``vref``. The excess is the six units of ``vcm`` output current that charge the top plates at wake-up, and it comes from the reserve.

An operating point of the cell alone with ``vref`` at 1.2 V (run by hand, not kept as a testbench) gave ``vcm`` from 0.948 V to 0.964 V over tt, ss_cold and ff_hot, tt at -40 C and 105 C, the crossings ss at 105 C and 1.62 V, ff at -40 C and 1.98 V, ff at 105 C and 1.62 V, and the passives against the transistors (ss_cold with low resistance, ff_hot with high resistance). ``gp`` was lowest, 0.24 V, at ss_cold with low resistance.

The planted fault ``tests/faults/bias_startup_open.patch`` leaves the drain of the start-up device M20 on a net of its own. The core then stays in its zero-current state at tt, ss_cold and ff_hot, and ``bias_startup`` prints ``settle_us = 6`` at each (``signoff run signoff/sar_adc.toml --only faults``, which also ran the clean rows, and hand runs of the testbench on the patched netlist).

``bias_startup`` was also run once at three crossings with ``signoff sim signoff/sar_adc.toml bias_startup --corner C --at X --out build/crossing``: ss at 105 C and 1.62 V gave ``settle_us`` of 0.63 us, ``vcm`` of 0.954 V and a recovery of 205 ns, ff at -40 C and 1.98 V gave 0.43 us, 0.956 V and 69 ns, and ff at 105 C and 1.62 V gave 0.51 us, 0.950 V and 184 ns.

``bias_startup`` at every crossing, the passives against the transistors included, is recorded in the Crossings page. Not yet run: mismatch.
