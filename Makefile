PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
JOBS ?= 4
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
export PDK_ROOT TMPDIR := /tmp

.PHONY: all cells logic convert test signoff clean

all: cells logic

# leaf schematics
build/cells/%.spice: xschem/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells -N $*.spice $<

include $(wildcard mk/*.mk)

convert: all
	signoff sim signoff/sar_adc.toml conversion --corner tt --samples 0

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/sar_adc.toml -j $(JOBS)

clean:
	rm -rf build
