# sar_adc

sar_adc is a 10-bit, 1 MS/s differential SAR ADC hard macro on SKY130 (sky130A) for the telemetry path of a power-management chip. It wakes from power-down, converts a burst of samples and sleeps again. The input is sampled on the bottom plates of two 512-unit MIM capacitor arrays whose halves switch only between the reference and ground, and each bit is resolved by a preamplified StrongARM comparator. A sequencer in SystemVerilog on sky130_fd_sc_hd runs the 16-cycle conversion and the wake-up.

## Blocks

| Block | Cell | Source |
|---|---|---|
| sampler | `sampler` | not built yet |
| capacitor DAC | `cdac` | not built yet |
| preamplifier | `preamp` | not built yet |
| latch | `latch` | not built yet |
| bias | `bias` | not built yet |
| comparator | `comparator` | not built yet |
| logic | `sar_logic` | not built yet |
| top | `sar_adc` | not built yet |

## Results

No figure has been measured yet. Every row of the specification stands open in `signoff/pending`.

## Sizing

`model/sizing.py` holds the kT/C sizing. `python3 -m model.sizing` prints the DAC's figures.

## Tools

The project needs the `signoff` command, ngspice 45 with `d_cosim`, xschem, Yosys, Icarus Verilog and the sky130A kit under `$PDK_ROOT`. `signoff run` judges every configuration in `signoff/`, and only its last line `SIGNOFF PASS` is signed off. Rows that are not met yet stand in `signoff/pending`, and the run then ends `SIGNOFF OPEN`.

## Commands

| Command | What it does |
|---|---|
| `make test` | the project's own tests |
| `bash .ci/run` | builds everything, runs the tests and `signoff run` on each configuration, and prints `signoff/pending` |
