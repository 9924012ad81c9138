Comparator
==========

The comparator (``comparator``) is a resistively loaded preamplifier (``preamp``) ahead of an NMOS-input StrongARM latch (``latch``). The preamplifier takes the two top plates of the DAC at ``vcm`` (0.95 to 0.96 V), gives a gain of about 11, and lifts the signal to an output common mode of 1.1 to 1.3 V, where the NMOS input pair of the latch has its gate drive. The latch evaluates while ``clk`` is high and precharges while it is low. Inverters and a NOR set-reset latch behind it hold the decision through the precharge, so the logic can sample it on the next rising edge of its own clock. The cell is hand-written SPICE that joins the two leaf schematics and adds estimated wire loads (5 fF on each preamplifier output, 3 fF on each comparator output).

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
     - latch clock, high to evaluate, low to precharge
   * - ``vbn``
     - in
     - gate of the preamplifier's NMOS tail, from ``bias``; at ``avss`` the preamplifier is off
   * - ``outp``, ``outn``
     - out
     - decision at ``avdd`` and ``avss`` levels, held while ``clk`` is low; each drives one ``sky130_fd_sc_hd__buf_2`` input
   * - ``avdd``, ``avss``
     - supply
     - analog supply

The leaf cells keep the same names. ``preamp`` has the ports ``inp inn outp outn vbn avdd avss`` and ``latch`` has ``inp inn clk outp outn avdd avss``.

Preamplifier
------------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - input pair, nfet_01v8
     - W = 30 um (6 fingers), L = 2 um
     - 3.36 mV um of threshold mismatch gives 0.61 mV of sigma for the pair at 60 um2 a device; a larger pair loads the top plates and attenuates the DAC steps as much as it gains in matching
   * - tail, nfet_01v8
     - W = 9 um (9 fingers), L = 4 um
     - nine units of the bias diode, about 12 uA at tt; keeps 0.26 V across it at ss_cold with the inputs at ``vcm``
   * - loads, res_high_po
     - W = 0.5 um, L = 145 um (about 100 kohm)
     - 6 uA a side puts the outputs 0.58 V below ``avdd`` at tt; 72 um2 a resistor holds their share of the offset to about 0.1 mV

The gain of a resistor-loaded pair is gm/Id times the drop across the load, so it is bounded by the output common mode that the latch accepts. The lowest common mode, 0.90 V, comes at the crossing of ss, 105 C and 1.62 V, where the latch still resolves 1 mV in 4.0 ns (hand run of the latch alone, not kept).

The pair's gate capacitance is part of the top plate. Its charge changes with the differential input, because a pair driven far from balance turns one device off, so the top-plate attenuation is 0.85 at the first decision of a full-scale input and 0.76 near the threshold (hand run of the conversion deck at tt, not kept). The decisions near the threshold are the ones that set the code, and the charge that the pair takes returns when the input does, so the nonlinear capacitance moves no code.

Latch
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - input pair, nfet_01v8
     - W = 8 um (2 fingers), L = 1 um
     - 8 um2 each; a larger pair loads the preamplifier in precharge (12 um by 1 um took its settling at ss, 105 C and 1.62 V from 30.4 ns to 36.3 ns)
   * - cross-coupled nfets
     - W = 4 um, L = 0.3 um
     - larger than minimum for their share of the offset; 0.5 um long cut the latch's sigma by only 2% and slowed its resolution at ss_cold from 2.9 ns to 4.0 ns
   * - cross-coupled pfets
     - W = 4 um, L = 0.3 um
     - at 2/0.15 um they set most of the latch's offset at ff_hot (see Latch share of the offset); 4/0.3 um slow the resolution at ss_cold from 1.75 ns to 2.99 ns
   * - precharge pfets
     - W = 1 um, L = 0.15 um
     - on ``oa``, ``ob`` and the pair's drains
   * - tail, nfet_01v8
     - W = 4 um (2 fingers), L = 0.5 um
     - long to cut its leakage in power-down
   * - inverters and NOR latch pfets
     - L = 0.5 um
     - an off minimum-length pfet leaks about 0.1 uA at ff_hot (see Latch leakage in power-down)

``clk`` drives the tail and the four precharge pfets directly, so the cell needs no clock inverter. While ``clk`` is low every internal node is at ``avdd`` and the tail is off, so the latch draws only leakage between decisions and in power-down. ``oa`` falls when ``inp`` is above ``inn``. ``oa`` and ``ob`` each drive one inverter, and the inverters set and reset the NOR latch, so the load on ``oa`` and ``ob`` is the same whatever the latch holds (see Latch memory).

Offset
------

Offsets are counted at the converter input. The ``comparator_offset`` testbench tracks a differential input on every bottom plate of the real ``cdac`` and ``sampler`` cells, opens the top-plate switches from a kit buffer, returns the bottom plates to the common mode as the reset to mid-scale does, and lets the comparator make its first decision. The input at which that decision changes is found by bisection over +/- 8 mV to 0.016 mV, each step a fresh run, so the figure carries the DAC's top-plate attenuation at the corner, the preamplifier's own input capacitance and the charge of the top-plate switches. A second ``latch`` in the same runs, driven through 100 kohm at the preamplifier's output common mode, gives the latch's own offset. The testbench keeps 0.2 ns time points through each decision (see Decision time step).

The record of 30 fixed-seed samples at each corner is in the Comparator mismatch record, made by ``make offset`` with the latch's cross-coupled pfets at 4 um by 0.3 um, the sampler with its gate drivers and ``cdac`` as drawn and extracted, so the attenuation is that of the converter. The run took 82 CPU-minutes on three cores (28 minutes of wall time). Its sigma is held to the 1.5 mV of the plan by the row ``offset_sigma`` of the offset configuration in ``tb/``, which CI does not run. The same run with the former 2/0.15 um pfets took 66 CPU-minutes on two cores (33 minutes of wall time).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - offset sigma at the converter input, 30 samples (mV, limit 1.5)
     - 1.048
     - 0.965
     - 1.139
   * - latch alone, sigma at its input, 30 samples (mV)
     - 2.584
     - 2.395
     - 2.557
   * - top-plate attenuation, mean of the samples
     - 0.7090
     - 0.7558
     - 0.6517
   * - latch share at the converter input, latch sigma / (gain x attenuation) (mV)
     - 0.319
     - 0.268
     - 0.350
   * - a third of the total (mV)
     - 0.349
     - 0.322
     - 0.380

The gain in the share is the ``preamp`` gain at the corner without mismatch (11.4, 11.8 and 11.2). The latch's share is below a third of the total at every corner, 30.5%, 27.7% and 30.7%, with less margin than the first cut of the record had (see Latch share of the offset, which also compares the same seeds with the former pfets).

The first record with these pfets took ``cdac`` as its schematic, which since the DAC was drawn carries no wiring, so its attenuation (0.7730, 0.8134 and 0.7198) was above that of the extracted DAC, and its sigma (0.842, 0.771 and 0.942 mV) was low by about a tenth. With the same seeds the latch alone read 2.017, 1.905 and 2.221 mV there against 2.584, 2.395 and 2.557 mV here, so the draws of the two records differ sample by sample. 30 samples give a sigma only to about 13%.

Results
-------

All figures come from the schematic, one run per corner with ``signoff sim signoff/sar_adc.toml BENCH --corner tt,ss_cold,ff_hot --samples 0``, in which ``comparator_offset`` takes the DAC as drawn and extracted. Noise is an estimate from ``.noise`` of the preamplifier with the latch in precharge as its load: the output noise integrated from 1 kHz to 100 GHz, divided by the low-frequency gain. The latch's own noise is not included. The same figure divided by the top-plate attenuation is the noise at the converter input, against the plan's 0.6 mV rms.

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench
     - tt
     - ss_cold
     - ff_hot
   * - tail current (uA)
     - ``preamp``
     - 11.9
     - 9.3
     - 15.8
   * - tail drain-source voltage (V)
     - ``preamp``
     - 0.30
     - 0.26
     - 0.34
   * - output common mode (V)
     - ``preamp``
     - 1.22
     - 1.13
     - 1.28
   * - gain (dB)
     - ``preamp``
     - 21.2
     - 21.4
     - 21.0
   * - bandwidth (MHz)
     - ``preamp``
     - 47.4
     - 41.5
     - 53.3
   * - settling to 0.1% (ns), against 31 ns
     - ``preamp``
     - 23.2
     - 26.5
     - 20.6
   * - input capacitance per side, differential drive (fF)
     - ``preamp``
     - 385
     - 393
     - 383
   * - input-referred noise at the comparator (uV rms, estimate from .noise)
     - ``preamp``
     - 194
     - 156
     - 231
   * - top-plate attenuation near the threshold
     - ``comparator_offset``
     - 0.709
     - 0.756
     - 0.652
   * - input-referred noise at the converter input (uV rms, estimate)
     - both
     - 274
     - 207
     - 354
   * - offset, no mismatch (mV at the converter input)
     - ``comparator_offset``
     - 0.008
     - -0.008
     - 0.023
   * - resolution at 0.1 mV from the threshold (ns)
     - ``comparator_offset``
     - 1.47
     - 2.99
     - 1.27

The settling figure is ln(1000) time constants of the ``.ac`` bandwidth, which is the small-signal bound. After the bit-8 step the preamplifier's outputs limit at about 0.6 V and have to come back to the residue of half an LSB, about 10 mV at its output, which takes about 4 time constants.

The cross-coupled pfets of 4 um by 0.3 um slowed the resolution at 0.1 mV from 1.08, 1.75 and 1.11 ns with the former 2/0.15 um pfets to 1.47, 2.99 and 1.27 ns (the same runs in a copy of the tree with the former latch, not kept). At ss_cold the last decisions of a conversion still reach ``cmp`` 4.6 ns into their 8 ns windows (``signoff sim tb/time_step.toml conversion_half --corner ss_cold --samples 0``). The ``preamp`` figures are the same with either latch, which is in precharge there, so the noise estimate stands.

The ``preamp`` testbench drives ``vbn`` from ``bias``, centres the input on the bias cell's own ``vcm`` through 100 ohm, and loads the outputs with the latch in precharge. Its tail current is read from a meter on the preamplifier's own supply. The gain and bandwidth come from ``.ac``, and the input capacitance from the current into one input under a differential drive at 1 MHz.

``preamp`` was also run once at three crossings (``signoff sim ... preamp --corner C --at X``). At ss, 105 C and 1.62 V the output common mode is 0.90 V, the gain 21.3 dB and the settling 30.4 ns, the tightest case against the 31 ns budget. At ff, -40 C and 1.98 V the figures are 1.53 V, 20.6 dB and 17.9 ns, and at ff, 105 C and 1.62 V they are 0.94 V, 20.7 dB and 21.6 ns.

``preamp`` and ``comparator_offset`` at every crossing, the passives against the transistors included, are recorded in the Crossings page. Not yet run: the noise of the latch.
