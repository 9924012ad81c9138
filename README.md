# sar_adc

sar_adc is a 10-bit, 1 MS/s differential SAR ADC hard macro on SKY130 (sky130A) for the telemetry path of a power-management chip. It wakes from power-down, converts a burst of samples and sleeps again. The input is sampled on the bottom plates of two arrays of 512 MIM unit capacitors, split so that every bottom plate switches only between the reference and ground, and each bit is resolved by a preamplified StrongARM comparator. A sequencer in SystemVerilog on sky130_fd_sc_hd runs the 16-cycle conversion and the wake-up.

```
 vinp ─┐                    topp ┌────────────┐
 vinn ─┤ sampler ── cdac ────────┤ comparator ├── cmp ──┐
       │  (lvt TGs)  (2 x 512    └────────────┘         │
 vcm ──┘             MIM units)        │ latch_clk      │
   ▲                    ▲  72 driver gates              ▼
   │                    └───────────────────────── sar_logic ── data[9:0], valid
 bias ── vbp ── preamp tail                            ▲
   ▲                                                   │
  pd ────────────────────────────────────────────── clk, pd
```

## Results

Every figure below comes from the schematic netlists (no layout is extracted yet), from the runs listed in the Run record in `doc/`: the first whole `signoff run` of `signoff/sar_adc.toml`, and a `signoff sim` of `conversion_gates` at tt. The model, the drawn DAC and the logic's flow are not built yet, so their rows stand open in `signoff/pending`.

| Row | Figure | Worst | Limit | Source |
|---|---|---|---|---|
| `function_typical` | `conversion_gates.error_lsb`, tt | 1 LSB | 2 LSB | schematic, logic as transistors |
| `dc_levels` | `conversion.error_lsb`, tt, ss_cold, ff_hot | 0 LSB | 2 LSB | schematic, logic co-simulated |
| `dc_levels_mismatch` | `conversion.error_lsb`, 3 seeds a corner | 4 LSB (ff_hot, seed 2) | 4 LSB | schematic, logic co-simulated |
| `wake` | `conversion.wake_us` | 2.04 us | 3 us | schematic, logic co-simulated |
| `power` | `conversion_gates.power_uw`, tt | 66.2 uW | 180 uW | schematic, logic as transistors |
| `pd_current` | `pd_current.ipd_na`, ff_hot | 1.1 nA | 200 nA (stretch 50 nA) | schematic, logic co-simulated |
| `bias_startup` | `bias_startup.settle_us` | 0.50 us | 1.0 us | schematic |
| `cosim_clean`, `cosim_clean_pd` | `cosim_unknowns` | 0 | 0 | schematic, logic co-simulated |
| `sndr`, `enob`, `dnl`, `missing_codes`, `model_agreement` | | not built | | model |
| `logic_bench`, `reset_unknowns`, slacks, `route_violations` | | not built | | logic bench and flow |

The 8 levels are the centres of codes 42, 149, 259, 426, 597, 764, 874 and 981, converted back to back from power-down at 1 MS/s. The power counts `avdd`, `dvdd` and `vref` over seven whole conversions.

## Blocks

| Block | Cell | Source |
|---|---|---|
| sampler | `sampler` | xschem, `xschem/sampler.sch`, typed out by `scripts/sampler_sch.py` |
| capacitor DAC | `cdac` | SPICE, `cells/cdac.spice`, typed out by `scripts/cdac.py` |
| preamplifier | `preamp` | xschem, `xschem/preamp.sch` |
| latch | `latch` | xschem, `xschem/latch.sch` |
| bias | `bias` | xschem, `xschem/bias.sch` |
| comparator | `comparator` | hand-written SPICE, `cells/comparator.spice` |
| logic | `sar_logic` | SystemVerilog, `rtl/sar_logic.sv`; gate and co-simulation views typed out by `scripts/logic_views.py` |
| top | `sar_adc` | hand-written SPICE, `cells/sar_adc.spice` |

Each block has its own page in `doc/` (Sampler and capacitor DAC, Comparator, Bias, sar_logic), beside the Design review of the plan and a short note on each design failure met.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vinp`, `vinn` | analog in | input, 0 to 1.2 V each, common mode 0.6 V |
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

The project needs the `signoff` command, ngspice 45 with `d_cosim` and its Icarus interface, xschem, Yosys with `read_slang`, Icarus Verilog and the sky130A kit under `$PDK_ROOT`. `signoff run` judges every configuration in `signoff/`, and only its last line `SIGNOFF PASS` is signed off. Rows not met yet, and parts not built yet, stand in `signoff/pending`, and the run then ends `SIGNOFF OPEN`.

## Commands

| Command | What it does |
|---|---|
| `make convert` | the main job: builds everything, then converts the eight levels from power-down at the typical corner (`signoff sim signoff/sar_adc.toml conversion --corner tt --samples 0`) |
| `make test` | builds, then runs the project's own tests (`python3 -m pytest -q tests`) |
| `make all` | netlists the schematics, types out the DAC, synthesises the logic and builds both of its views |
| `bash .ci/run` | builds everything, runs the tests and `signoff run` on each configuration, and prints `signoff/pending` |
