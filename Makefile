# ------------------------------------------------------------------
# Makefile   digit-lowpass simulation and sign-off targets
# ------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: install test typical corners twin steady floor check

install:
	$(PYTHON) -m pip install --quiet -e .

test: install
	$(PYTHON) -m pytest -q

# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
typical: install
	$(SIGNOFF) sim signoff/lpf.toml tran --corner tt --samples 0

corners: install
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/lpf.toml tran --corner $$corner --samples 0 || exit 1; \
	done
	$(SIGNOFF) sim signoff/lpf.toml tran --corner tt --samples 10

twin:
	$(PYTHON) cells/make_twin.py

steady:
	$(PYTHON) -m lpf.steady

floor: install
	mkdir -p build/floor
	cd build/floor && ngspice -b ../../benches/floor.sp > floor.log
	$(PYTHON) -m lpf.post floor --dir build/floor

# ------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------
check: test
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || exit 1; \
	done
