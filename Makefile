# ------------------------------------------------------------------
# Makefile   digit-lowpass simulation and sign-off targets
# ------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: install test typical corners crossings twin floor check

install:
	$(PYTHON) -m pip install --quiet -e .

test: install
	$(PYTHON) -m pytest -q

# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
typical: install
	$(SIGNOFF) sim signoff/lpf.toml tran --corner tt

corners: install
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/lpf.toml tran --corner $$corner || exit 1; \
	done
	$(SIGNOFF) sim signoff/lpf.toml tran --corner tt --samples 10

# Corners between the signed-off ones, run once outside CI
CROSSINGS := ss_cold_passives_low,ff_hot_low_supply,ss_hot_low_supply,tt_passives_high,tt_passives_low

crossings: install
	$(SIGNOFF) sim benches/crossings.toml ota stab clkgen startup tran \
	    --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings

twin:
	$(PYTHON) cells/make_twin.py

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
