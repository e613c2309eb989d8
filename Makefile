# Strix build, simulation and test targets

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
HD = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY = $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE = $(HD)/spice/sky130_fd_sc_hd.spice
CONFIG = signoff/strix.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables logic layout extracted fingerprint sim blocks crossings test signoff check clean

all: tables logic layout extracted

tables: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: strixlib/gmid.py
	$(PYTHON) -m strixlib.gmid --out build/gmid

logic: build/logic/strix_logic.spice

build/logic/strix_logic.spice: rtl/strix_logic.sv scripts/synth_logic.tcl strixlib/netlist.py
	mkdir -p build/logic
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=build/logic yosys -q -l build/logic/yosys.log -c scripts/synth_logic.tcl
	$(PYTHON) -m strixlib.netlist build/logic/strix_logic.json $(KIT_SPICE) $@

# the drawn blocks: the first integrator's core and DAC1
layout: build/gds/strix_int1_core.gds build/gds/strix_dac1.gds

build/gds/strix_int1_core.gds: layout/strix_int1.py layout/strix_ota1.py layout/kit.py
	$(PYTHON) layout/strix_int1.py --out build/gds

build/gds/strix_dac1.gds: layout/strix_dac1.py layout/kit.py
	$(PYTHON) layout/strix_dac1.py --out build/gds

# the first integrator's core as Magic extracts it, with its parallel fingers merged and its
# shorted dummies dropped: the netlist that the whole-modulator benches in $(CONFIG) simulate
extracted: build/extracted/strix_int1_core.merged.spice

build/extracted/strix_int1_core.merged.spice: build/gds/strix_int1_core.gds scripts/merge_parallel.py $(wildcard cells/*.spice)
	signoff extract signoff/strix_int1.toml strix_int1_core
	$(PYTHON) scripts/merge_parallel.py build/extracted/strix_int1_core.spice $@

# the drawn blocks' fingerprints that tests/test_layout.py compares, rewritten after a deliberate change
fingerprint: layout
	$(PYTHON) layout/fingerprint.py build/gds/strix_int1_core.gds strix_int1_core --script layout/strix_int1.py \
		> tests/cases/strix_int1_core.fingerprint
	$(PYTHON) layout/fingerprint.py build/gds/strix_dac1.gds strix_dac1 --script layout/strix_dac1.py \
		> tests/cases/strix_dac1.fingerprint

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

# each block's shortest bench at the crossings, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

test: tables
	$(PYTHON) -m pytest -q tests

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the project's test command: unit tests, then the whole sign-off of every configuration
# The drawn blocks' configurations run beside the whole modulator's, each with its own log,
# because they are short and the whole modulator's tail leaves cores idle.
check: all test
	@echo "signoff/pending:"
	@cat signoff/pending
	mkdir -p build/check
	status=0; \
	for config in $(filter-out signoff/strix.toml,$(CONFIGS)); do \
		log=build/check/$$(basename $$config .toml).log; \
		(signoff run $$config > $$log 2>&1; echo $$? > $$log.status) & \
	done; \
	signoff run signoff/strix.toml || status=1; \
	wait; \
	for config in $(filter-out signoff/strix.toml,$(CONFIGS)); do \
		log=build/check/$$(basename $$config .toml).log; \
		echo "== signoff run $$config"; cat $$log; \
		[ "$$(cat $$log.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# the logic's Icarus bench on the RTL and the gate-level netlist, and its stock OpenROAD flow
.PHONY: logic_tb flow

logic_tb: logic
	$(PYTHON) benches/logic/logic_tb.py

flow:
	FLOW_HOME=$${FLOW_HOME:-/opt/orfs/flow} $(PYTHON) scripts/logic_flow.py

# abnormal conditions at the typical corner, outside CI, with each post script's figures beside its log
ABNORMAL_BENCHES = clock_stop reset_pulse iref_absent
.PHONY: abnormal
abnormal: all
	mkdir -p build/abnormal
	status=0; for bench in $(ABNORMAL_BENCHES); do \
		log=build/abnormal/$$bench.log; \
		echo "$$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 > $$log 2>&1 || status=1; \
		cat $$log; \
		figures=build/abnormal/$$bench.figures; \
		cp build/signoff/strix.sim.$$bench/spec/$$bench/tt/post.log $$figures || status=1; \
		grep -q '^recovery_cycles = ' $$figures || { echo "$$bench: no recovery_cycles in $$figures"; status=1; }; \
	done; exit $$status

# the datasheet's plots in doc/, each from its bench's run at the typical corner, outside CI
PLOTS = plot_transfer plot_step plot_clamp plot_clamp_loop plot_spectrum plot_layout
.PHONY: plots $(PLOTS)
plots: $(PLOTS)

plot_transfer: all
	signoff sim $(CONFIG) transfer --corner tt --samples 0 -j 2
	$(PYTHON) scripts/plots.py dc_transfer

plot_step: all
	signoff sim $(CONFIG) step --corner tt --samples 0 -j 2
	$(PYTHON) scripts/plots.py step_response

plot_clamp:
	signoff sim $(CONFIG) clamp_curve --corner tt,ss,ff --samples 0 -j 2
	$(PYTHON) scripts/plots.py clamp_injection

plot_clamp_loop: all
	signoff sim $(CONFIG) clamp_loop --corner tt --samples 0
	$(PYTHON) scripts/plots.py clamp_loop_gain

plot_spectrum: all
	signoff sim $(CONFIG) model --corner tt --samples 0
	$(PYTHON) scripts/plots.py model_spectrum

# the picture's GDS goes to a folder of its own, so that build/gds and the runs that read it stay untouched
plot_layout:
	$(PYTHON) layout/strix_int1.py --out build/plots/gds --png doc/strix_int1_layout.png
	$(PYTHON) layout/strix_dac1.py --out build/plots/gds --png doc/strix_dac1_layout.png

# the -3 dBFS tone through the whole transistor modulator at tt, ss and ff beside the model, outside CI
# (two to four hours a corner on one core each)
.PHONY: tone
tone: all
	signoff sim $(CONFIG) tone --corner tt,ss,ff --samples 0 -j 3
	signoff sim $(CONFIG) model --corner tt,ss,ff --samples 0 -j 3
	$(PYTHON) scripts/tone_report.py build/signoff/strix.sim.tone/spec/tone build/signoff/strix.sim.model/spec/model
