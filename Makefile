# Strix build, simulation and test targets

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
HD = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY = $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE = $(HD)/spice/sky130_fd_sc_hd.spice
CONFIG = signoff/strix.toml

.PHONY: all tables logic sim blocks test signoff check clean

all: tables logic

tables: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: strixlib/gmid.py
	$(PYTHON) -m strixlib.gmid --out build/gmid

logic: build/logic/strix_logic.spice

build/logic/strix_logic.spice: rtl/strix_logic.sv scripts/synth_logic.tcl strixlib/netlist.py
	mkdir -p build/logic
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=build/logic yosys -q -l build/logic/yosys.log -c scripts/synth_logic.tcl
	$(PYTHON) -m strixlib.netlist build/logic/strix_logic.json $(KIT_SPICE) $@

# the whole modulator at the typical corner
sim: logic
	signoff sim $(CONFIG) density --corner tt --samples 0

# block benches that carry no locked row, at each corner
BLOCK_BENCHES = bias_op ota1_hold ota2_dc comp_dc loop_coeff
CORNERS = tt ss ff
blocks: all
	mkdir -p build/blocks
	for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
		log=build/blocks/$$bench.$$corner.log; \
		signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 > $$log 2>&1; status=$$?; \
		head -1 $$log; [ $$status -eq 0 ] || exit $$status; \
	done; done

test: tables
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# the project's test command: unit tests, then the whole sign-off
check: all test
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
