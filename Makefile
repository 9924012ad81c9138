PYTHON ?= python3
JOBS ?= 4

.PHONY: all test signoff clean

all:

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/sar_adc.toml -j $(JOBS)

clean:
	rm -rf build
