Design review
=============

The plan was read against the specification before any circuit was built, and again after the logic's simulation cost was measured. Each fault below was shown with a failing case worked by hand. The fix is in the design, and the last column names the run or test that covers it, or the part that will.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Standard-threshold transmission gates at ss_cold (1.62 V, -40 C): both devices are off for inputs from about 0.8 V to 1.1 V, so two levels fail to settle and HD3 reaches -40 to -50 dBc.
     - serious
     - lvt devices (nfet L = 0.5 um, pfet L = 0.35 um), sized from an on-resistance sweep at ss_cold against a 300 ohm even-part bound; wider legs if short.
     - `sampler_ron` at ss_cold; `conversion` at ss_cold; `dynamic` (not built yet)
   * - R2
     - With `vcm` near 0.35 V a top plate falls to about -0.19 V at ff_hot, turning on the NMOS top-plate switches and leaking several LSB.
     - serious
     - `vcm` held between 0.6 and 0.7 V at every corner; preamplifier pair of pfet_01v8_lvt with its well on the common source.
     - `conversion` prints `top_min_v` and `tail_vsd_min_v`; `bias_startup` prints `vcm_v`
   * - R3
     - A latch clocked from the pin fires every cycle in power-down, about 5 uA from `avdd`.
     - serious
     - The logic clocks the latch only in cycles 5 to 14 and never with `pd` high.
     - `pd_current` at ff_hot; RTL sequence test
   * - R4
     - Conversion runs at 15 to 60 CPU-minutes each push CI far past its time.
     - serious
     - Conversion deck aimed at 5 CPU-minutes, faults on short benches, `minutes` set above measured times.
     - CPU times in the run record
   * - R5
     - A `pd` pulse between clock edges resets the bias but no flip-flop, a stopped clock resumes mid-sequence, and `pd` in cycle 14 still pulses `valid`.
     - moderate
     - `pd` clears synchroniser, sequencer and `valid` asynchronously and is released through two flip-flops.
     - RTL sequence test; `logic` bench (not built yet)
   * - R6
     - Long-channel pull-ups to `vref` have no overdrive at ss_cold, so the large bits settle in microseconds.
     - moderate
     - Pull-ups stay minimum-length pfet_01v8, sized for about 0.2 V of overdrive.
     - `dac_nodes` settling at ss_cold; `conversion` at ss_cold
   * - R7
     - The matching factor was counted from 1023 units instead of the 511 independent units of the split mid-scale code.
     - moderate
     - Factor 17 from matching and 3.5 from the minimum MIM, 59 in all.
     - `tests/test_sizing.py`; `linearity` (not built yet)
   * - R8
     - Levels at codes 64, 192, ... end in 1000000, so dead, swapped or reversed bits 4 to 0 leave every level right.
     - serious
     - Levels at the centres of codes 42, 149, 259, 426, 597, 764, 874 and 981, and a signed step per bit on transistors.
     - `conversion` at every corner; `dac_nodes` steps at tt
   * - R9
     - A bit-8 half with a 10 ns time constant at ss_cold leaves 5.8 LSB, but no level sits near the bit-8 thresholds.
     - serious
     - Codes 259 and 764 among the levels; every node settles within 0.25 LSB in 31 ns at ss_cold.
     - `conversion` at ss_cold; `dac_nodes` settling at ss_cold
   * - R10
     - Sampler wells tied to the input are forward-biased when the DAC drives a plate to `vref` during conversion.
     - serious
     - Wells stay on `avss` and `avdd`; a missed sweep is met by wider legs.
     - `conversion` (code 42); `sampler_ron` at ss_cold
   * - R11
     - Kit-cell logic in every conversion run costs 15 to 25 CPU-minutes and 2 to 3 GB each, past CI on 2 cores.
     - serious
     - The logic runs co-simulated in every corner run and as transistors once at tt in `conversion_gates`.
     - CPU times in the run record
   * - R12
     - Bridges with separate low and high levels pass clock edges as unknowns, so runs pass or fail by where time points fall.
     - serious
     - One threshold at half of `dvdd`, outputs at the rails, and a latched unknown flag held at 0 by a row of the project's configuration.
     - rows `cosim_clean` and `cosim_clean_pd`; `tests/test_cosim_flag.py`
   * - R13
     - The CPU budget left out runs that sign-off makes, about 250 CPU-minutes in all.
     - serious
     - Every run counted, with targets that sum to 174 CPU-minutes under a ceiling of 180.
     - CPU times in the run record
   * - R14
     - The stock flow removes and resizes the port buffers that every run simulates.
     - minor
     - Buffers marked dont_touch, `DONT_BUFFER_PORTS = 1`, and the flow script checks each port's buf_2.
     - `flow` (not built yet)
