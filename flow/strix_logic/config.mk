# Strix logic, stock flow on sky130hd

STRIX_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
STRIX_ROOT := $(abspath $(STRIX_FLOW_DIR)/../..)
PDK_ROOT ?= /opt/pdk
STRIX_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = strix_logic
export DESIGN_NICKNAME = strix_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(STRIX_ROOT)/rtl/strix_logic.sv
export SDC_FILE = $(STRIX_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit has no Liberty at the specification's corners. ss at 1.60 V and ff at 1.95 V, both at -40 C,
# timed slower and faster than their 100 C views on this design, so they bound the range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STRIX_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(STRIX_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# A few cells, so the die is sized for the power straps rather than by utilisation
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

# tie cells, padded before each legalisation
export PRE_DETAIL_PLACE_TCL = $(STRIX_FLOW_DIR)/pad_tie_cells.tcl
export PRE_CTS_TCL = $(STRIX_FLOW_DIR)/pad_tie_cells.tcl
export PRE_GLOBAL_ROUTE_TCL = $(STRIX_FLOW_DIR)/pad_tie_cells.tcl

export NUM_CORES = 2
