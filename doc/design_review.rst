Design review
=============

The plan was read against the specification before any circuit was built, again after the logic's simulation cost was measured, and once more after the first landing, when some of its benches were run again. Each fault below was shown with a failing case, worked by hand or taken from those runs. The fix is in the design, and the last column names the run or test that covers it, or the part that will.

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
     - `sampler_ron` at ss_cold; `conversion` at ss_cold; `dynamic`, SNDR 61.2 dB and SFDR 78.1 dB at ss_cold on the model (Real-number model, Results)
   * - R2
     - With `vcm` near 0.35 V a top plate falls to about -0.19 V at ff_hot, turning on the NMOS top-plate switches and leaking several LSB.
     - serious
     - `vcm` held between 0.6 and 0.7 V at every corner; preamplifier pair of pfet_01v8_lvt with its well on the common source. Replaced by the fix of R16, which keeps every plate at least 0.35 V above `avss`.
     - `conversion` prints `top_min_v` and `tail_vsd_min_v`; `bias_startup` prints `vcm_v`; `conversion_fullscale` at ff_hot with a 0.99 full-scale input (`make fullscale`, see Crossings)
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
     - RTL sequence test; `logic` bench on the RTL and the gate netlist around the real-number model, with the three cases and the planted fault `decision_count_short` (row `logic_bench`)
   * - R6
     - Long-channel pull-ups to `vref` have no overdrive at ss_cold, so the large bits settle in microseconds.
     - moderate
     - Pull-ups stay minimum-length pfet_01v8, sized for about 0.2 V of overdrive.
     - `dac_nodes` settling at ss_cold; `conversion` at ss_cold
   * - R7
     - The matching factor was counted from 1023 units instead of the 511 independent units of the split mid-scale code.
     - moderate
     - Factor 17 from matching and 3.5 from the minimum MIM, 59 in all.
     - `tests/test_sizing.py`; `linearity`, worst DNL 0.229 LSB in 30 samples at each corner (Real-number model, Results)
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
     - `flow`, which stops unless every port of the routed netlist still meets its own buf_2; without the marking the stock flow removed all 90 buffers in global placement (Logic page, OpenROAD flow)
   * - R15
     - At a 1 ns maximum step the gate view read every level 1 LSB off, because each level has one decision on a 0.5 LSB residue and the first nanosecond of regeneration carries about 1 mV of numerical error.
     - serious
     - The converter decks bound the step in the few nanoseconds after each latch clock edge of the decision cycles, the gate view also across every clock edge where its flip-flops switch (note Clock edges in the gate view), and read the same codes as a run at half that step.
     - `function_typical` at 0 LSB; `conversion` and `conversion_gates` at tt at two steps, in the run record
   * - R16
     - The offset budget left out the attenuation of the pfet_01v8_lvt pair's own gate capacitance: 2.4 mV of sigma at the comparator, about 2.8 mV at the converter input, and `dc_levels_mismatch` at exactly 4 LSB at ff_hot.
     - serious
     - nfet_01v8 preamplifier pair with poly loads to `avdd`, an NMOS-input StrongARM, `vcm` at 0.9 to 1.0 V, and a target of 1.5 mV sigma at the converter input at every corner.
     - `make offset` (row `offset_sigma` of `tb/offset.toml`, outside CI), 30 samples at each corner with the latch's 4/0.3 um pfets and the extracted DAC: 1.048, 0.965 and 1.139 mV at tt, ss_cold and ff_hot, the latch's share 30.5%, 27.7% and 30.7% of the total (Comparator mismatch record, note Latch share of the offset); `dc_levels_mismatch`, worst 1 LSB in nine samples with the extracted DAC
   * - R17
     - Units of one group sharing a met3 plate put the top-plate strap over gaps of the group's own net, so the mid-scale code gains about 2 fF, 0.74 LSB at tt and 0.98 LSB at ff_hot before any mismatch.
     - serious
     - Every active unit on its own met3 plate with the same tap and strap, at one pitch, which the tap's rules set at 2.95 um (note Bottom-plate tap at the planned unit pitch), over a shielding avss plane.
     - DAC deck's step per bit on the extracted netlist at every corner (row of `signoff/cdac.toml`); `linearity`, 0.057 LSB at tt without mismatch (Real-number model, Results)
   * - R18
     - Top plates float in power-down and start the first track about 0.45 V below `avss` at ss_cold, and a `top_min_v` taken from the release would start at its own limit.
     - moderate
     - Top plates held at `avss` in power-down; `top_min_v` taken from the first sampling instant after release.
     - row `fullscale_top_min` (`conversion_fullscale.top_min_v` at ss_cold, 0.388 V with a full-scale swing between every two samples) and `top_min_v` of `conversion` at every corner (0.421 V at ss_cold); `pd_current` at ff_hot, with the top plates 0.3 uV above `avss` in power-down
   * - R19
     - The kit's Magic MIM generator raises a 1.0 um request to 2.0 um with only a message, so the units would be about 9 fF and LVS would fail on w and l.
     - moderate
     - The layout script draws 1.0 um units itself and stops if any extracted unit is not 1.0 um square.
     - LVS of `cdac`
   * - R20
     - A bias fault that voids `bias_startup` through a failed measure is a crash and no catch, and one moved unit of a bit-8 half is under LVS's 1% tolerance.
     - minor
     - `settle_us` prints the window's length when the bias never settles; the layout fault moves a bit-7 unit (1.6%).
     - the planted faults' own runs in `signoff run`: `bias_startup_open` (row `bias_startup`), `cdac_unit_swap` (LVS of `cdac`), `sampler_phase` (row `sndr`, caught at tt and ss_cold) and `decision_count_short` (row `logic_bench`)
