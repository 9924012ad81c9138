sar_adc datasheet
=================

``sar_adc`` is a 10-bit, 1 MS/s differential successive-approximation ADC hard macro in sky130A. It is meant for a telemetry path that wakes the converter from power-down, converts a burst of samples and puts it back to sleep. The input is sampled on the bottom plates of two arrays of 512 MIM unit capacitors, one per side, through CMOS transmission gates. Each array is split so that every bottom plate switches only between ``vref`` and ``avss``. A resistively loaded preamplifier ahead of a StrongARM latch resolves one bit per clock cycle, and a sequencer on sky130_fd_sc_hd runs the 16-cycle conversion and the wake-up from power-down. A constant-gm bias with a start-up branch supplies the preamplifier and the top-plate common mode ``vcm``, and is off in power-down.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vinp``, ``vinn``
     - analog in
     - differential input, 0 to ``vref`` each, common mode ``vref``/2
   * - ``vref``
     - analog in
     - reference, referred to ``avss``
   * - ``avdd``, ``avss``
     - supply
     - analog supply and ground
   * - ``dvdd``, ``dvss``
     - supply
     - logic supply and ground
   * - ``clk``
     - in
     - conversion clock, 16 cycles per sample
   * - ``pd``
     - in
     - power-down, active high, asynchronous
   * - ``data_9`` .. ``data_0``
     - out
     - offset-binary code, loaded when ``valid`` rises and held until the next ``valid``
   * - ``valid``
     - out
     - high for the last of the 16 cycles of every conversion

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - ``avdd``
     - 1.62
     - 1.80
     - 1.98
     - V
   * - ``dvdd``, from ``avdd``
     - -0.05
     - 0
     - 0.05
     - V
   * - ``vref``
     -
     - 1.2
     -
     - V
   * - junction temperature
     - -40
     - 27
     - 105
     - °C
   * - ``clk`` frequency
     -
     - 16
     -
     - MHz
   * - conversion rate
     -
     - 1
     -
     - MS/s
   * - source resistance of ``vinp`` and ``vinn``
     -
     - 100
     -
     - ohm
   * - full scale, differential
     -
     - 2.4
     -
     - Vpp

The three corners below are tt (tt, 1.80 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 °C, resistors and capacitors low), with ``dvdd`` equal to ``avdd`` and ``vref`` at 1.2 V in each. The ``clk`` source in the testbenches has 1 ns edges and 50 ohm, and ``vref`` is fed through 10 ohm and each input through 100 ohm. Each input samples onto about 1.35 pF (512 units of 2.64 fF, ``python3 -m model.sizing``, model) within a track of 4.5 clock cycles, so its source must settle a full-scale step in that time, and a source of 20 kohm a pin is failing (a run at ss_cold with full-scale swings between samples, made outside the project's benches and not kept).

Operation
---------

A conversion takes 16 clock cycles. The input is tracked for cycles 0 to 4 and sampled on the falling clock edge in cycle 4, bits 9 to 0 are decided in cycles 5 to 14, and the code is loaded onto ``data`` with ``valid`` in cycle 15. Conversions follow back to back while ``pd`` is low. The sar_logic page gives the full sequence.

``pd`` must be high while the supplies ramp. While it is high the bias is off, every plate is held at ``avss`` and the outputs are low. When ``pd`` falls the bias starts, ``vcm`` charges the top plates while the input gates track the input, and the first track begins on the 18th rising clock edge after the release. The first ``valid`` rises on the 33rd rising edge. Any ``pd`` pulse restarts this wait.

.. figure:: wake.png
   :alt: pd, tsmp, valid, both top plates and vcm over the first 3 us after power-down

   Wake-up at tt, extracted DAC with the other blocks as schematic and the logic co-simulated (run F). ``pd`` is released at 0.10 µs, and ``vcm`` comes up with both top plates on it, overshoots to 1.32 V and settles near 0.96 V. ``tsmp`` falls at the first sampling instant, 1.48 µs, and ``valid`` rises with the first code at 2.14 µs. In the first 2 ns ``vcm`` and the plates dip to -0.6 V, lowest at 1.45 ns, while ``pd`` and ``tsmp`` rise from 0 V to 1.8 V, because the testbench starts from an operating point with the supplies up and those two inputs low (``conversion`` at tt in the CI run of 632b379, read from its ``wake.raw``). A supply ramp with ``pd`` held high has not been simulated.

Electrical characteristics
--------------------------

Min and max are taken over tt, ss_cold and ff_hot, and typ is the figure at tt, unless the condition names one corner. The Source column says how the converter was simulated: *extracted* is ``cdac`` extracted from its layout (capacitance only) with the sampler, comparator and bias as schematic netlists and the logic co-simulated behind its kit port buffers, and *extracted, gates* is the same with the logic as the kit's transistors from the kit's schematic cell netlists, which carry no junction areas or cell wiring, so the power from ``dvdd``, the total power, the figure of merit and P/P_s are lower bounds. The Run column points to the table of runs that follows.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - resolution
     -
     -
     - 10
     -
     - bit
     - design
     -
   * - DC error, 8 levels
     - codes 42 to 981, before trim
     - 0
     - 0
     - 0
     - LSB
     - extracted
     - A
   * - DC error, 8 levels, mismatch
     - worst of 3 fixed seeds a corner, before trim
     - 1
     - 1
     - 1
     - LSB
     - extracted
     - A
   * - DC error, 8 levels, logic as transistors
     - tt
     -
     - 0
     -
     - LSB
     - extracted, gates
     - A
   * - DC error, full-scale swings
     - codes 4 and 1019 in turn, ss_cold
     -
     -
     - 0
     - LSB
     - extracted
     - A
   * - DAC step error
     - bits 8 to 0, largest magnitude
     - -0.032
     - -0.024
     - -0.020
     - LSB
     - extracted DAC alone
     - B
   * - comparator offset, sigma
     - at the converter input, 30 seeds a corner
     - 0.965
     - 1.048
     - 1.139
     - mV
     - extracted
     - C
   * - SNDR
     - 0.99 full scale, 497.8 kHz, 4,096 samples; noise part an estimate from .noise
     - 60.64
     - 61.09
     - 61.21
     - dB
     - model
     - G
   * - ENOB
     - same record as SNDR
     - 9.78
     - 9.86
     - 9.88
     - bit
     - model
     - G
   * - DNL, worst of 30 seeds
     - capacitor mismatch on the extracted DAC
     - 0.194
     - 0.211
     - 0.229
     - LSB
     - model
     - H
   * - INL, worst of 30 seeds
     - same samples as DNL, end points
     - 0.171
     - 0.188
     - 0.209
     - LSB
     - model
     - H
   * - missing codes
     - same samples as DNL
     - 
     - 0
     - 0
     - 
     - model
     - H
   * - power, total
     - 1 MS/s, tt
     -
     - 85.2
     -
     - µW
     - extracted, gates
     - D
   * - power from ``avdd``
     - 1 MS/s, tt
     -
     - 50.4
     -
     - µW
     - extracted, gates
     - D
   * - power from ``dvdd``
     - 1 MS/s, tt
     -
     - 26.6
     -
     - µW
     - extracted, gates
     - D
   * - power from ``vref``
     - 1 MS/s, tt
     -
     - 8.1
     -
     - µW
     - extracted, gates
     - D
   * - power-down current
     - into ``avdd`` and ``vref``, ff_hot, ``clk`` running
     -
     -
     - 1.01
     - nA
     - extracted
     - A
   * - wake time
     - ``pd`` release to the first code within 2 LSB
     - 2.036
     - 2.036
     - 2.036
     - µs
     - extracted
     - A
   * - bias start-up
     - current within 5% after release or supply ramp
     - 0.48
     - 0.52
     - 0.62
     - µs
     - schematic
     - A
   * - Walden figure of merit
     - P / (fs 2^ENOB), P and ENOB at tt
     - 
     - 91.7
     - 
     - fJ/step
     - model and transistors
     - D, G
   * - P / P_s
     - P at tt, P_s = 12 kT fs 2^20 at 105 °C
     -
     - 1,297
     -
     -
     - extracted, gates
     - D, E
   * - area, ``cdac``
     - drawn, 109.0 µm x 161.5 µm
     -
     - 17,610
     -
     - µm²
     - layout
     - B

Every DC error is the worst of the eight codes against the code whose centre was applied. Under mismatch every sample that missed a level by 1 LSB read all its levels one code low, which is an offset. The power is the mean over seven whole conversions at 1 MS/s into ``avdd``, ``dvdd`` and ``vref``, read at the pins, so it includes the charge drawn from ``vref`` and leaves out the testbench's own source resistances. The CI run A read 85.3 µW for the same row, on the deck before its time step was relaxed (Run record, Converter deck speed). The power-down current is held by the specification at ff_hot, where leakage is highest.

P_s is 65.7 nW at 378.15 K (run E). The figure of merit takes the power of the transistors at tt (run D) and the ENOB of the model at tt (run G). With the ENOB of ff_hot, 9.78 bits, it would be 96.9 fJ/step, but the power has been simulated at tt only. SNDR and ENOB come from the real-number model on parameters from block runs at each corner, and their noise part is an estimate from .noise of the preamplifier. DNL and INL use the end-point LSB of each sample, so a gain error shows in neither.

.. figure:: spectrum.png
   :alt: output spectrum of the model at ff_hot, in dB relative to the signal against frequency

   Output spectrum of the real-number model at ff_hot, the corner with the lowest SNDR (run I). The record is the one of the SNDR row, 4,096 conversions of a 497.8 kHz sine at 0.99 of full scale, and every bin is shown relative to the signal bin, without a window because the record is coherent. The model runs on parameters from block runs at ff_hot, with ``cdac`` extracted and the sampler, preamplifier, latch and bias as schematic netlists. Its noise part is an estimate from .noise of the preamplifier and from kT/C, because ngspice's devices are silent in transient. The bench prints an SNDR of 60.635 dB for this record, the figure of run G at ff_hot. The largest spur, 81.7 dB below the signal at 489.0 kHz, is the fifth harmonic folded back, and no harmonic stands clear of the noise floor.

.. figure:: linearity.png
   :alt: DNL and INL of mismatch sample 1 at tt against code

   DNL and INL of mismatch sample 1 at tt (seed 1, run J), from the transition levels of the real-number model with noise off, on the capacitances of the extracted ``cdac`` in that sample. The LSB is the end-point LSB. This sample's worst DNL is -0.109 LSB (codes 256 and 768) and its worst INL -0.112 LSB (code 806), against 0.211 LSB and 0.188 LSB for the worst of the 30 samples of run H. The narrowest codes are 256, 512 and 768, where the two top bits change, and the INL falls across each of them.

The area is that of ``cdac`` alone, the two arrays of unit capacitors with their dummies, switches and reference decoupling. The sampler, comparator and bias are not drawn, and the logic has not been placed beside them, so the area of the macro is not known yet. For scale, the standard cells of ``sar_logic`` add up to 2,297 µm² after synthesis (``make logic``, Yosys ``stat``), before placement.

.. figure:: cdac_layout.png
   :alt: drawn capacitor DAC

   ``cdac`` as drawn in Magic, shown in KLayout (``make doc/cdac_layout.png``).

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Record
   * - A
     - ``bash .ci/run`` on a clean clone of d9dc040, which runs ``signoff run signoff/sar_adc.toml``
     - Run record, Converter figures
   * - B
     - ``signoff run signoff/cdac.toml`` in the same CI run
     - Run record, Converter figures, and Sampler and capacitor DAC, Drawn cell
   * - C
     - ``make offset``, which runs ``signoff sim tb/offset.toml comparator_offset --corner tt,ss_cold,ff_hot -j 3``
     - Comparator mismatch record, Summary
   * - D
     - ``signoff sim signoff/sar_adc.toml conversion_gates --corner tt --samples 0``, on commit 7451637
     - hand run, not kept
   * - E
     - ``python3 -c "from model import sizing; print(sizing.sampling_power(10, 1e6, 378.15))"``, a calculation
     - this page
   * - F
     - ``make plots``, which runs ``signoff sim signoff/sar_adc.toml conversion --corner tt --samples 0``
     - this page
   * - G
     - ``signoff sim signoff/sar_adc.toml dynamic --corner tt,ss_cold,ff_hot --samples 0``
     - Real-number model, Results
   * - H
     - ``signoff sim signoff/sar_adc.toml linearity --corner tt,ss_cold,ff_hot --samples 30``
     - Real-number model, Results
   * - I
     - ``make plots``, which runs ``signoff sim signoff/sar_adc.toml dynamic --corner ff_hot --samples 0``
     - this page
   * - J
     - ``make plots``, which runs ``signoff sim signoff/sar_adc.toml linearity --corner tt --samples 2 -j 1``, of which sample 1 is drawn
     - this page

Run D read all eight codes exactly (error 0 LSB), a ``wake_us`` of 2.036 µs, and 85.18 µW in all, 50.41 µW from ``avdd``, 26.65 µW from ``dvdd`` and 8.12 µW from ``vref``. It took 868 s of CPU and 1.77 GB at most. ``make plots`` took 288 s of CPU. The ``conversion`` run at tt (run F) took most of it and read all eight codes exactly and a ``wake_us`` of 2.036 µs. The ``dynamic`` run at ff_hot (run I) took 58 s in its block runs and 28 s in the model, and each sample of the ``linearity`` run (run J) about 7 s. Sample 2 of run J, which is not drawn, has a worst DNL of 0.046 LSB and a worst INL of 0.074 LSB.
