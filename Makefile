# ------------------------------------------------------------------
# Makefile   digit-lowpass simulation and sign-off targets
# ------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

# Every configuration that holds lpf_int1 simulates this merged extraction
# and runs LVS against the netlist written beside it.
EXTRACTED := build/extract/lpf_int1.spice
DRAWN     := $(wildcard layout/*.tcl layout/*.py) $(wildcard cells/*.spice)

.PHONY: install test typical corners crossings twin steady floor layout netlist extract check \
        records response linearity temperature budget datasheet offset

install:
	$(PYTHON) -m pip install --quiet -e .

test: install
	$(PYTHON) -m pytest -q

# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
typical: install $(EXTRACTED)
	$(SIGNOFF) sim signoff/lpf.toml tran --corner tt --samples 0

corners: install $(EXTRACTED)
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/lpf.toml tran --corner $$corner --samples 0 || exit 1; \
	done
	$(SIGNOFF) sim signoff/lpf.toml tran --corner tt --samples 10

# Corners between the signed-off ones, run once outside CI
CROSSINGS := ss_cold_passives_low,ff_hot_low_supply,ss_hot_low_supply,tt_passives_high,tt_passives_low

crossings: install $(EXTRACTED)
	$(SIGNOFF) sim benches/crossings.toml ota stab clkgen startup tran \
	    --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings

# A 2 mV offset forced on OTA 1 of the extracted section must read, at tt,
# within 1 dB of the THD that the same run reads after 1 ms more pre-roll.
# The forced copy runs outside signoff, whose extraction check would refuse
# the added source.
OFFSET := build/offset

offset: install $(EXTRACTED)
	$(SIGNOFF) sim signoff/lpf.toml tran --corner tt --samples 0 --out $(OFFSET)/nominal
	$(PYTHON) benches/offset.py $(OFFSET)/nominal/spec/tran/tt $(OFFSET)/forced 2e-3

twin:
	$(PYTHON) cells/make_twin.py

steady:
	$(PYTHON) -m lpf.steady

floor: install
	mkdir -p build/floor
	cd build/floor && ngspice -b ../../benches/floor.sp > floor.log
	$(PYTHON) -m lpf.post floor --dir build/floor

# ------------------------------------------------------------------
# Long records of the model, outside CI
# ------------------------------------------------------------------
RECORDS      := build/records
RECORD_PARAM := $(RECORDS)/tt/spec/model/tt/params.svh
TEMPERATURES := -40,-15,10,35,60,85

records: response linearity temperature

# the model bench at tt characterises the blocks and writes the parameters
$(RECORD_PARAM): $(EXTRACTED)
	$(SIGNOFF) sim signoff/lpf.toml model --corner tt --samples 0 --out $(RECORDS)/tt

response: install $(RECORD_PARAM)
	$(PYTHON) -m lpf.records response --params $(RECORD_PARAM) \
	    --folder $(RECORDS)/icarus --out doc/records/response_tt.csv

linearity: install $(RECORD_PARAM)
	$(PYTHON) -m lpf.records linearity --params $(RECORD_PARAM) \
	    --folder $(RECORDS)/icarus --out doc/records/linearity_tt.csv

temperature: install $(EXTRACTED)
	$(SIGNOFF) sim signoff/lpf.toml model --corner tt --samples 0 \
	    --at temp=$(TEMPERATURES) -j 3 --out $(RECORDS)/temperature
	$(PYTHON) -m lpf.records temperature --runs $(RECORDS)/temperature/spec/model \
	    --out doc/records/temperature.csv

$(EXTRACTED): $(DRAWN)
	$(MAKE) netlist

# ------------------------------------------------------------------
# Budget and datasheet, from the last sign-off run
# ------------------------------------------------------------------
budget: install
	$(PYTHON) -m lpf.budget --run build/signoff/lpf --corner tt

datasheet: install
	$(PYTHON) -m lpf.plots build/signoff/lpf/spec/tran/tt/tran1k.txt doc/spectrum_1k_tt.png \
	    --label "1 kHz, 1.0 Vpp, extracted lpf_int1"
	$(PYTHON) -m lpf.datasheet --run-dir build/signoff --records doc/records --out doc

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
layout:
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lpf_int1.tcl \
	    > build/layout/lpf_int1.log 2>&1
	test -s build/layout/lpf_int1.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/lpf_int1.gds lpf_int1 \
	    doc/layout_lpf_int1.png 500
	$(PYTHON) layout/lvs_netlist.py lpf_int1 build/lvs/lpf_int1.spice

# signoff extract hands back the merged netlist once it exists, so merged is
# cleared here to get Magic's own flat netlist.
netlist: layout
	$(SIGNOFF) extract -D merged= signoff/lpf_int1.toml lpf_int1
	mkdir -p build/extract
	$(PYTHON) layout/merge_units.py build/extracted/lpf_int1.spice \
	    build/extract/lpf_int1.spice

# The grep prints which netlist of lpf_int1 the run took, and fails without it.
extract: install netlist
	$(SIGNOFF) sim signoff/lpf.toml tran --corner tt --samples 0 --out build/extract/tran
	grep -m1 "lpf_int1, extracted" build/extract/tran/spec/tran/tt/cells.spice

# ------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------
check: test netlist
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || exit 1; \
	done
