Bias
====

The bias cell (``bias``) is a beta multiplier with a ``res_high_po`` resistor, a start-up branch and a power-down input. It gives the preamplifier's tail its gate voltage ``vbp`` and the top plates their common mode ``vcm``.

The core is an NMOS pair in the ratio K = 4 with 64.5 kohm in the source of the wider device, and a PMOS mirror of long-channel units, about 1.5 uA a branch at tt. The current follows the constant-gm law, so the preamplifier's gm tracks the resistor.

``vcm`` comes from a diode-connected nfet_01v8_lvt (W = 1 um, L = 3.5 um) run from one mirror unit. At this current density the device sits near its zero-temperature-coefficient point, where the rise of the overdrive with the beta multiplier's current balances the fall of the threshold with temperature, and the slow and fast corners move the threshold and the overdrive in opposite directions. No reference voltage is needed, and ``vcm`` stays between 0.64 and 0.67 V at the three corners. Operating-point sweeps of the same devices, run by hand and not kept as a testbench, gave 0.64 to 0.67 V over -40 to 105 C in each of the tt, ss and ff process corners. A second lvt diode stacked on the first sets the gate of an NMOS follower, and the output branch pairs that follower with a diode of the same density at twice the stack current. The follower sources current when the top plates pull ``vcm`` down and the diode sinks it when they push it up, so ``vcm`` recovers from a step of either sign without a large capacitor.

The start-up branch is a weak PMOS pair (L = 20 um each, gates on ``pd``) that lifts node ``su`` while the core is off, and ``su`` turns on an NMOS that pulls ``vbp`` down. Once the core runs, ``vbn`` pulls ``su`` back below 10 mV. With ``pd`` high, ``vbp`` is pulled to ``avdd``, ``vbn``, the follower's gate, ``vcm`` and ``su`` are pulled to ``avss``, and the start-up pull-up is off.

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
   * - ``vbp``
     - out
     - gate of the preamplifier tail; nine units give 12 uA at tt; at ``avdd`` in power-down
   * - ``vcm``
     - out
     - top-plate common mode, 0.6 to 0.7 V; at ``avss`` in power-down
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
     - unit of the NMOS pair, long for threshold matching
   * - M2, nfet_01v8
     - W = 4 um (4 fingers), L = 4 um
     - K = 4
   * - R1, res_high_po
     - W = 0.35 um, L = 70 um
     - 64.5 kohm sets about 1.5 uA
   * - M3, M4, M5, pfet_01v8
     - W = 4 um, L = 2 um
     - mirror unit; the preamplifier tail is nine of these
   * - M6, M8, nfet_01v8_lvt
     - W = 4 um and 8 um, L = 1 um
     - wide, so their gate-source voltage sits near threshold and M5 keeps its headroom at ss_cold
   * - M7, M9, nfet_01v8_lvt diodes
     - W = 1 um and 2 um, L = 3.5 um
     - set ``vcm``; L = 3.5 um centres it at 0.65 V
   * - M16, M17, pfet_01v8
     - W = 0.42 um, L = 20 um each
     - start-up pull-up, long to keep its standing current small
   * - power-down switches
     - W = 1 um, L = 0.5 um to 1 um
     - off in normal operation, with no current path when on

Results
-------

All figures come from the schematic, from ``bias_startup`` at each corner with ``signoff sim``. The testbench loads the cell with the preamplifier (inputs at ``vcm`` through 100 ohm) and with two 1.4 pF ``cap_mim_m3_1`` top plates on ``vcm``. It releases ``pd`` at 1 us (50 ohm, 1 ns edges), steps the far plates of both capacitors up by 0.55 V at 4 us, as the first track after wake-up does, and then ramps the supply from 0 V in 100 us with ``pd`` low. The tail current is read as the sum of the preamplifier's outputs, which is the tail current times the load, because the supply meter drifted by several percent at ss_cold with every node voltage constant. The start-up time is the last time the tail current lies outside 5% of its settled value, counted from the release and from the end of the supply ramp, and ``settle_us`` is the worse of the two. ``vcm`` recovery is the last time ``vcm`` lies more than 2 mV from its settled value after the step.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``settle_us`` (limit 1.0 us)
     - 0.43
     - 0.50
     - 0.40
   * - start-up after the supply ramp (us after its end)
     - settled before the end
     - settled before the end
     - settled before the end
   * - ``vcm_v`` (V)
     - 0.652
     - 0.671
     - 0.645
   * - ``vcm`` recovery from a 0.55 V step (ns)
     - 222
     - 307
     - 180
   * - tail current (uA)
     - 12.1
     - 9.2
     - 16.5
   * - bias and ``vcm`` power (uW)
     - 12.8
     - 8.7
     - 19.3

At tt the cell draws 12.8 uW against 11 uW in the power budget, because the ``vcm`` output branch was doubled to recover within the 312 ns track. The excess comes from the reserve.

An operating point at ff_hot with ``pd`` high, taken before the ``vcm`` output branch was doubled, gave 0.3 nA from ``avdd`` for the cell and the preamplifier's tail together. It was not taken from a transient, and the converter's power-down testbench holds the figure that counts.

Not yet run: the crossings outside the three corners, and mismatch.
