cells: build/cells/sampler.spice
