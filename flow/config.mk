FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# DESIGN
export DESIGN_NAME = coqdiv8_counter
export DESIGN_NICKNAME = coqdiv8_counter
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/coqdiv8_counter.sv
export SDC_FILE = $(FLOW_DIR)/coqdiv8_counter.sdc
export WORK_HOME = $(PROJECT_DIR)/build/flow

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# CORNERS
# The slow and fast Liberty that signoff times for sky130hd
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65

# RUN
export NUM_CORES = 2
export OR_SEED = 1
