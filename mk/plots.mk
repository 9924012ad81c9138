PLOTS_VENV := build/plots/venv
PLOTS_PYTHON := $(PLOTS_VENV)/bin/python
WAKE_RUN := build/plots/conversion/spec/conversion/tt
SPECTRUM_CORNER := ff_hot
SPECTRUM_RUN := build/plots/dynamic/spec/dynamic/$(SPECTRUM_CORNER)
LINEARITY_SAMPLE := 1
LINEARITY_RUN := build/plots/linearity/spec/linearity/tt_sample_$(LINEARITY_SAMPLE)
MODEL_SOURCES := scripts/model_bench.py $(wildcard model/*.py model/*.sv) rtl/sar_logic.sv

.PHONY: plots

# datasheet plots, outside CI, remade by hand after a design change
plots: doc/wake.png doc/spectrum.png doc/linearity.png

$(PLOTS_PYTHON):
	$(PYTHON) -m venv $(PLOTS_VENV)
	$(PLOTS_PYTHON) -m pip install -q matplotlib

$(WAKE_RUN)/wake.raw: benches/conversion.sp benches/converter.inc benches/levels.inc | all
	signoff sim signoff/sar_adc.toml conversion --corner tt --samples 0 --out build/plots/conversion

doc/wake.png: $(WAKE_RUN)/wake.raw scripts/datasheet_plots.py | $(PLOTS_PYTHON)
	$(PLOTS_PYTHON) scripts/datasheet_plots.py wake $< $@

# worst corner of the model's SNDR
$(SPECTRUM_RUN)/codes.txt: $(MODEL_SOURCES) tb/sampler_ron.sp tb/preamp.sp tb/comparator_offset.sp | all
	signoff sim signoff/sar_adc.toml dynamic --corner $(SPECTRUM_CORNER) --samples 0 --out build/plots/dynamic

doc/spectrum.png: $(SPECTRUM_RUN)/codes.txt scripts/datasheet_plots.py scripts/spectrum.py | $(PLOTS_PYTHON)
	$(PLOTS_PYTHON) scripts/datasheet_plots.py spectrum $< $@ --corner $(SPECTRUM_CORNER)

# signoff takes no fewer than two samples, and the plot shows the first
$(LINEARITY_RUN)/transitions.txt: $(MODEL_SOURCES) | all
	signoff sim signoff/sar_adc.toml linearity --corner tt --samples 2 -j 1 --out build/plots/linearity

doc/linearity.png: $(LINEARITY_RUN)/transitions.txt scripts/datasheet_plots.py scripts/transfer.py | $(PLOTS_PYTHON)
	$(PLOTS_PYTHON) scripts/datasheet_plots.py linearity $< $@ --corner tt --sample $(LINEARITY_SAMPLE)
