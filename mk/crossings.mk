CROSSINGS := tb/crossings.toml
CROSSING_JOBS ?= 1
CROSSING_OPTIONS = --samples 0 -j $(CROSSING_JOBS)
BLOCK_BENCHES := sampler_ron sampler_track preamp comparator_offset dac_nodes bias_startup
PROCESS_CORNERS := ss_hot,ff_cold,ff_hot_low
PASSIVE_CORNERS := ss_cold_rc_low,ff_hot_rc_high
DVDD_CORNERS := ss_cold_dvdd_low,ss_cold_dvdd_high

.PHONY: crossings fullscale

# every group runs even when an earlier one fails, and the target fails after the last
crossings: all
	@mkdir -p build/crossings
	@status=0; \
	signoff sim $(CROSSINGS) $(BLOCK_BENCHES) logic_cosim --corner $(PROCESS_CORNERS) $(CROSSING_OPTIONS) --out build/crossings/process \
	  > build/crossings/process.log 2>&1 || status=1; cat build/crossings/process.log; \
	signoff sim $(CROSSINGS) $(BLOCK_BENCHES) --corner $(PASSIVE_CORNERS) $(CROSSING_OPTIONS) --out build/crossings/passives \
	  > build/crossings/passives.log 2>&1 || status=1; cat build/crossings/passives.log; \
	signoff sim $(CROSSINGS) sampler_ron sampler_track dac_nodes logic_cosim --corner $(DVDD_CORNERS) $(CROSSING_OPTIONS) --out build/crossings/dvdd \
	  > build/crossings/dvdd.log 2>&1 || status=1; cat build/crossings/dvdd.log; \
	exit $$status

fullscale: all
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS) conversion_fullscale --corner ff_hot --at fullscale=1 $(CROSSING_OPTIONS) --out build/crossings/fullscale \
	  > build/crossings/fullscale.log 2>&1; status=$$?; cat build/crossings/fullscale.log; exit $$status
