# PROJECT PATHS
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = puf_seq
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/puf_pkg.sv $(PROJECT_DIR)/rtl/puf_seq.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/puf_seq.sdc

# The flow reads the period for ABC from the SDC as if it were in ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
# At 1.6 V and 1.95 V the kit has views at -40 C and 100 C only. We time the
# -40 C ones, whose inverter delay (rise plus fall) is the longer of the two at
# 1.6 V and the shorter at 1.95 V.
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# ROUTE
export OR_SEED = 7
