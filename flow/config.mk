PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tdc_logic
export DESIGN_NICKNAME = tdc_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/tdc_logic.sv
export SDC_FILE = $(PROJECT_DIR)/flow/tdc_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# the ring period, which the flow cannot parse from the SDC's expression
export ABC_CLOCK_PERIOD_IN_PS = 2500

# both corners repaired, with the Liberty that flow/sta.tcl times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.6

export HOLD_SLACK_MARGIN = 0.05
export NUM_CORES = 1
