cells: build/cells/preamp.spice build/cells/latch.spice build/cells/bias.spice

# mismatch record of the comparator, outside CI: 30 seeds at each corner, about 80 CPU-minutes
OFFSET_JOBS ?= 3
OFFSET_RUNS := build/signoff/offset.sim.comparator_offset/spec/comparator_offset

.PHONY: offset
offset: all
	signoff sim tb/offset.toml comparator_offset --corner tt,ss_cold,ff_hot -j $(OFFSET_JOBS)
	$(PYTHON) scripts/offset_record.py $(OFFSET_RUNS) doc/offset_record.rst
