# HEMP sequencer on sky130hd
HEMP_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
HEMP_SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hemp_seq
export PLATFORM = sky130hd

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(HEMP_FLOW_DIR)/../rtl/hemp_seq.sv
export SDC_FILE = $(HEMP_FLOW_DIR)/constraint.sdc

# kit views nearest the slow and fast ends of 1.62 V to 1.98 V and -40 C to 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HEMP_SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HEMP_SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
