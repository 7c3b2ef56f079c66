FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hoylift_sequencer
export DESIGN_NICKNAME = hoylift_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT_DIR)/rtl/hoylift_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/hoylift_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, not at the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
