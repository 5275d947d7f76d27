# ------------------------------------------------------------------
# Makefile   digit-lowpass simulation and sign-off targets
# ------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SCN1    := build/scratch/scn1.toml

.PHONY: install test typical corners twin floor layout extract check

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

twin:
	$(PYTHON) cells/make_twin.py

floor: install
	mkdir -p build/floor
	cd build/floor && ngspice -b ../../benches/floor.sp > floor.log
	$(PYTHON) -m lpf.post floor --dir build/floor

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
layout:
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lpf_scn1.tcl \
	    > build/layout/lpf_scn1.log 2>&1
	test -s build/layout/lpf_scn1.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/lpf_scn1.gds lpf_scn1 \
	    doc/layout_lpf_scn1.png 900
	$(PYTHON) layout/lvs_netlist.py lpf_scn1 build/lvs/lpf_scn1.spice

# The capacitor and switch cell is checked and extracted on its own
# until lpf_int1 is drawn, from a configuration kept under build/.
extract: layout $(SCN1)
	$(SIGNOFF) extract $(SCN1) lpf_scn1
	$(PYTHON) layout/merge_units.py build/extracted/lpf_scn1.spice \
	    build/extracted/lpf_scn1_merged.spice

$(SCN1):
	mkdir -p $(@D)
	printf '%s\n' \
	    'kind = "analog"' 'kit  = "sky130"' '' \
	    '[[corner]]' 'name = "tt"' 'process = "tt"' 'vdd = 1.80' 'temp = 27' '' \
	    '[[corner]]' 'name = "ss_cold"' 'process = "ss"' 'vdd = 1.71' 'temp = -40' \
	    'res = "high"' 'cap = "high"' '' \
	    '[[corner]]' 'name = "ff_hot"' 'process = "ff"' 'vdd = 1.89' 'temp = 85' \
	    'res = "low"' 'cap = "low"' '' \
	    '[[cell]]' 'name = "lpf_scn1"' 'layout = "build/layout/lpf_scn1.gds"' \
	    'schematic = "build/lvs/lpf_scn1.spice"' > $@

# ------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------
check: test
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || exit 1; \
	done
