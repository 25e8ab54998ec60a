CAL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CAL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = qlo_cal
export DESIGN_NICKNAME = qlo_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(CAL_FLOW_DIR)/../rtl/qlo_cal.sv
export SDC_FILE = $(CAL_FLOW_DIR)/qlo_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# At 40% utilisation the detailed router spent about five CPU-minutes on ten stubborn violations.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CAL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CAL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
