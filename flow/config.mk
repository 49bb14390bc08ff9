# Counter on sky130hd

# Paths start from this file's folder so that a copy of the project builds on its own.
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = counter
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/counter.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/counter.sdc
export SYNTH_HDL_FRONTEND = slang

export WORK_HOME ?= $(PROJECT_ROOT)/build/counter_flow

# slow and fast corners
# The stock flow repairs a single corner unless it is given both. These are the kit's slowest
# and fastest views near the supply's limits of 1.62 V and 1.98 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan under 0.01 mm2
export DIE_AREA      = 0 0 96 96
export CORE_AREA     = 2 2 94 94
export PLACE_DENSITY = 0.7

export HOLD_SLACK_MARGIN = 0.1

# slack by corner and the crossing, after the final report
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_report.tcl
