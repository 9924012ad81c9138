cells: build/cells/sampler.spice build/cells/cdac.spice

build/cells/cdac.spice: scripts/cdac.py
	$(PYTHON) scripts/cdac.py $@
