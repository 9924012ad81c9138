PLOTS_VENV := build/plots/venv
PLOTS_PYTHON := $(PLOTS_VENV)/bin/python
WAKE_RUN := build/plots/conversion/spec/conversion/tt

.PHONY: plots

# datasheet plots, outside CI, remade by hand after a design change
plots: doc/wake.png

$(PLOTS_PYTHON):
	$(PYTHON) -m venv $(PLOTS_VENV)
	$(PLOTS_PYTHON) -m pip install -q matplotlib

$(WAKE_RUN)/wake.raw: benches/conversion.sp benches/converter.inc benches/levels.inc | all
	signoff sim signoff/sar_adc.toml conversion --corner tt --samples 0 --out build/plots/conversion

doc/wake.png: $(WAKE_RUN)/wake.raw scripts/datasheet_plots.py | $(PLOTS_PYTHON)
	$(PLOTS_PYTHON) scripts/datasheet_plots.py $< $@
