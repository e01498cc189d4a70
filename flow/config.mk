FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bosrin_trim
export DESIGN_NICKNAME = bosrin_trim
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/bosrin_trim.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# slow and fast corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export OR_SEED = 7

export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/final_checks.tcl
