STEP_DECKS := build/step/conversion.sp build/step/conversion_gates.sp build/step/decision_steps.inc \
  build/step/clock_steps.inc

.PHONY: time_step

benches/decision_steps.inc: scripts/decision_steps.py benches/converter.inc benches/levels.inc
	$(PYTHON) scripts/decision_steps.py include $@

build/step/decision_steps.inc: scripts/decision_steps.py benches/converter.inc benches/levels.inc
	@mkdir -p build/step
	$(PYTHON) scripts/decision_steps.py include $@ --half

# the gate view's breakpoints at the clock edges where its flip-flops switch
benches/clock_steps.inc: scripts/decision_steps.py benches/converter.inc benches/levels.inc
	$(PYTHON) scripts/decision_steps.py edges $@

build/step/clock_steps.inc: scripts/decision_steps.py benches/converter.inc benches/levels.inc
	@mkdir -p build/step
	$(PYTHON) scripts/decision_steps.py edges $@ --half

build/step/%.sp: benches/%.sp scripts/decision_steps.py
	@mkdir -p build/step
	$(PYTHON) scripts/decision_steps.py deck $< $@

# both converter decks at tt at half the step, one after the other
time_step: all $(STEP_DECKS)
	signoff sim tb/time_step.toml conversion_half conversion_gates_half --corner tt --samples 0 -j 1 \
	  --out build/step/runs > build/step/runs.log 2>&1; status=$$?; cat build/step/runs.log; exit $$status
