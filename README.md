# sar_adc

sar_adc is a 10-bit, 1 MS/s differential SAR ADC hard macro on SKY130 (sky130A) for the telemetry path of a power-management chip. It wakes from power-down, converts a burst of samples and sleeps again. The input is sampled on the bottom plates of two arrays of 512 MIM unit capacitors, split so that every bottom plate switches only between the reference and ground, and each bit is resolved by a preamplified StrongARM comparator. A sequencer in SystemVerilog on sky130_fd_sc_hd runs the 16-cycle conversion and the wake-up.

```
 vinp ─┐                    topp ┌────────────┐
 vinn ─┤ sampler ── cdac ────────┤ comparator ├── cmp ──┐
       │  (lvt TGs)  (2 x 512    └────────────┘         │
 vcm ──┘             MIM units)        │ latch_clk      │
   ▲                    ▲  72 driver gates              ▼
   │                    └───────────────────────── sar_logic ── data[9:0], valid
 bias ── vbn ── preamp tail                            ▲
   ▲                                                   │
  pd ────────────────────────────────────────────── clk, pd
```

## Results

The transistor rows below come from one `bash .ci/run` on a clean clone of this commit's code, with an empty HOME: its whole `signoff run` of `signoff/sar_adc.toml` and `signoff/cdac.toml`. Every converter run simulates the DAC core (`cdac`) as drawn in Magic and extracted (capacitance only), and the other analog blocks and the logic's port buffers as schematic netlists. The model's rows take their parameters from block runs at the same corner in that run, and the logic's rows come from Icarus and the OpenROAD flow in the same run. `signoff run signoff/sar_adc.toml` ended `SIGNOFF PASS` there, with all 24 rows met and the three planted faults of that configuration caught.

| Row | Figure | Worst | Limit | Source |
|---|---|---|---|---|
| `function_typical` | `conversion_gates.error_lsb`, tt | 0 LSB | 2 LSB | extracted DAC, other blocks schematic, logic as transistors |
| `dc_levels` | `conversion.error_lsb`, tt, ss_cold, ff_hot | 0 LSB | 2 LSB | extracted DAC, other blocks schematic, logic co-simulated |
| `dc_levels_mismatch` | `conversion.error_lsb`, 3 seeds a corner | 1 LSB | 4 LSB | extracted DAC, other blocks schematic, logic co-simulated |
| `wake` | `conversion.wake_us` | 2.04 us | 3 us | extracted DAC, other blocks schematic, logic co-simulated |
| `power` | `conversion_gates.power_uw`, tt | 85.2 uW | 180 uW | extracted DAC, other blocks schematic, logic as transistors from the kit's schematic cell netlists (no junction areas or cell wiring), so a lower bound |
| `pd_current` | `pd_current.ipd_na`, ff_hot | 1.0 nA | 200 nA (stretch 50 nA) | extracted DAC, other blocks schematic, logic co-simulated |
| `bias_startup` | `bias_startup.settle_us` | 0.62 us (ss_cold) | 1.0 us | schematic |
| `cosim_clean`, `cosim_clean_pd` | `cosim_unknowns` | 0 | 0 | extracted DAC, other blocks schematic, logic co-simulated |
| `fullscale_top_headroom` | `conversion_fullscale.top_headroom_v`, ss_cold | 0.158 V | at least 0 | extracted DAC, other blocks schematic, logic co-simulated |
| `fullscale_top_min` | `conversion_fullscale.top_min_v`, ss_cold | 0.386 V | at least 0 | extracted DAC, other blocks schematic, logic co-simulated |
| `fullscale_levels` | `conversion_fullscale.error_lsb`, ss_cold | 0 LSB | 2 LSB | extracted DAC, other blocks schematic, logic co-simulated |
| `cdac` drawn | DRC (Magic, KLayout), LVS | 0 errors, match | 0, match | layout |
| `dac_step_error` (`signoff/cdac.toml`) | `dac_nodes.step_error_lsb` | -0.032 LSB (ff_hot) | +/-0.1 LSB | extracted DAC |
| `sndr`, `enob` | `dynamic.sndr_db`, `dynamic.enob_bits` | 60.64 dB, 9.78 bit (ff_hot) | 56 dB (stretch 58 dB), 9.0 bit | model on block runs of the same corner, noise part an estimate from .noise |
| `dnl`, `missing_codes` | `linearity.dnl_lsb`, `linearity.missing_codes`, 30 seeds at tt | 0.211 LSB (sample 12), 0 | 0.7 LSB, 0 | model on the extracted DAC of each sample |
| `model_agreement` | `agreement.max_diff_lsb`, tt, ss_cold, ff_hot | 0 LSB | 1 LSB | model against the conversion deck |
| `logic_bench`, `reset_unknowns` | `logic.failures`, `logic.unknown_outputs` | 0, 0 | 0 | RTL and gate netlist in Icarus |
| `setup_slack_slow`, `setup_slack_fast` | `flow.setup_slack_*_ns`, 5% derate | 5.339 ns (slow) | at least 0 | routed logic, OpenROAD |
| `hold_slack_slow`, `hold_slack_fast` | `flow.hold_slack_*_ns`, 5% derate | 0.229 ns (fast) | at least 0 | routed logic, OpenROAD |
| `route_violations` | `flow.route_violations` | 0 | 0 | routed logic, OpenROAD |

The 8 levels are the centres of codes 42, 149, 259, 426, 597, 764, 874 and 981, converted back to back from power-down at 1 MS/s. The power counts `avdd`, `dvdd` and `vref` over seven whole conversions. The full-scale rows convert the centres of codes 4 and 1019 in turn, so that the input swings from one end of full scale to the other between samples. The drawn `cdac` covers 17,610 um2 (109.0 um x 161.5 um). Per-corner figures, mismatch samples and the cost of every run are in the Run record in `doc/`, and the figures at the crossings of the corners that CI leaves out in the Crossings page.

## Blocks

| Block | Cell | Source |
|---|---|---|
| sampler | `sampler` | xschem, `xschem/sampler.sch`, typed out by `scripts/sampler_sch.py` |
| capacitor DAC | `cdac` | SPICE, `cells/cdac.spice`, typed out by `scripts/cdac.py`; layout drawn by the Magic script `layout/cdac.tcl` (picture `doc/cdac_layout.png`, made by `scripts/layout_png.py`) |
| preamplifier | `preamp` | xschem, `xschem/preamp.sch` |
| latch | `latch` | xschem, `xschem/latch.sch` |
| bias | `bias` | xschem, `xschem/bias.sch` |
| comparator | `comparator` | hand-written SPICE, `cells/comparator.spice` |
| logic | `sar_logic` | SystemVerilog, `rtl/sar_logic.sv`; gate and co-simulation views typed out by `scripts/logic_views.py` |
| top | `sar_adc` | hand-written SPICE, `cells/sar_adc.spice` |

Each block has its own page in `doc/` (Sampler and capacitor DAC, Comparator, Bias, sar_logic), beside the Datasheet, the Design review of the plan and a short note on each design failure met.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vinp`, `vinn` | analog in | input, 0 to 1.2 V each, common mode 0.6 V, from a source of 100 ohm |
| `vref` | analog in | 1.2 V reference, referred to `avss` |
| `avdd`, `avss` | supply | analog supply, 1.62 to 1.98 V |
| `dvdd`, `dvss` | supply | logic supply, the same rail as `avdd` within 50 mV |
| `clk` | in | 16 MHz clock |
| `pd` | in | power-down, active high, asynchronous; high while the supplies ramp |
| `data_9` .. `data_0` | out | offset-binary code, valid on the rising edge after `valid` |
| `valid` | out | one-cycle pulse per conversion |

## Sizing

`model/sizing.py` implements C_s = 12 kT 2^(2N) / V_FS^2, P_s = 12 kT fs 2^(2N), ENOB = (SNDR - 1.76) / 6.02 and FoM = P / (fs 2^ENOB). `python3 -m model.sizing` prints the DAC's numbers (model, not simulated): 22.8 fF per side from kT/C at 105 C, a factor of 17 from matching and 3.5 from the minimum MIM, 2.64 fF per unit and 1.354 pF per side, a 297 ohm bound on the even part of the sampler's on-resistance, and about 2.9 pJ of reference energy per conversion.

## Tools

The project needs the `signoff` command, ngspice 45 with `d_cosim` and its Icarus interface, xschem, Yosys with `read_slang`, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME`, Magic, KLayout (and its Python module under `$PYTHON_EXE` for the layout picture) and the sky130A kit under `$PDK_ROOT`. `signoff run` judges every configuration in `signoff/`, and only its last line `SIGNOFF PASS` is signed off. Rows not met yet, and parts not built yet, stand in `signoff/pending`, and the run then ends `SIGNOFF OPEN`.

## Commands

| Command | What it does |
|---|---|
| `make convert` | the main job: builds everything, then converts the eight levels from power-down at the typical corner (`signoff sim signoff/sar_adc.toml conversion --corner tt --samples 0`) |
| `make test` | builds, then runs the project's own tests (`python3 -m pytest -q tests`) |
| `make all` | netlists the schematics, types out the DAC, draws its layout, synthesises the logic and builds both of its views |
| `make offset` | comparator offset through the DAC's top plates, 30 fixed seeds at each of tt, ss_cold and ff_hot (outside CI) |
| `make crossings`, `make fullscale` | the blocks' short testbenches at the crossings of the corners, and the conversion of alternating full-scale inputs (outside CI) |
| `make time_step` | both converter decks at half of every time step, with the latch clock checked against the decision windows (outside CI) |
| `signoff sim signoff/sar_adc.toml dynamic --corner tt` | the model's SNDR at one corner, on block runs of that corner (also `agreement` and `linearity`) |
| `make plots` | the datasheet's wake-up plot from a `conversion` run at tt, and the model's spectrum at ff_hot and its DNL and INL of mismatch sample 1 at tt, with matplotlib in a virtual environment under `build/` (outside CI) |
| `bash .ci/run` | builds everything, runs the tests and `signoff run` on each configuration, and prints `signoff/pending` |
