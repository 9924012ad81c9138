MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

all: layout

layout: build/layout/cdac.gds

# magic returns 0 after a Tcl error, so the script's closing line is the proof that it ran through
build/layout/cdac.gds: layout/cdac.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdac.tcl </dev/null >build/layout/magic.log 2>&1
	@grep -q '^cdac: [0-9]* units of 1.0 um x 1.0 um$$' build/layout/magic.log || { tail -20 build/layout/magic.log; rm -f $@; exit 1; }

# the committed picture of the drawn cell, remade by hand after a layout change
doc/cdac_layout.png: build/layout/cdac.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@ 600
