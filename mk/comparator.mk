COMPARATOR_CELLS := build/cells/preamp.spice build/cells/latch.spice build/cells/bias.spice

# the shared rule leaves the .subckt line commented out, so these leaves
# are netlisted with top_is_subckt set
$(COMPARATOR_CELLS): build/cells/%.spice: xschem/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells -N $*.spice $<

cells: $(COMPARATOR_CELLS)
