# wicfilt_cal on sky130hd through the stock OpenROAD flow (flow/run.tcl drives it)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = wicfilt_cal
export DESIGN_NICKNAME = wicfilt_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/wicfilt_cal.sv
export SDC_FILE           = $(FLOW_DIR)/wicfilt_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time at the kit's slowest and fastest views, which lie outside the filter's range
# (1.7 to 1.9 V, -40 to 85 C) on both sides. At 1.60 V the cold view is the slower one (temperature
# inversion), and either fast view can give the faster cell on a hold path, so hold is repaired
# and timed at both.
export CORNERS            = slow fast fast_hot
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.55
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 7
