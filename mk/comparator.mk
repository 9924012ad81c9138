cells: build/cells/preamp.spice build/cells/latch.spice build/cells/bias.spice
