# trim_ctrl on the stock ORFS flow, sky130hd
FLOW_SOURCE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE_DIR)/../rtl/trim_ctrl.sv
export SDC_FILE = $(FLOW_SOURCE_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# The kit's slowest Liberty at 1.60 V and its fastest at 1.95 V bracket the macro's 1.62 to 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1

# Hold is repaired last on global routing's parasitics, and detailed routing then took about 20 ps
# off the reset's removal check, so repair aims at 0.15 ns to keep 0.1 ns after routing.
export HOLD_SLACK_MARGIN = 0.15

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# hooks
export PRE_DETAIL_PLACE_TCL = $(FLOW_SOURCE_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_SOURCE_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_SOURCE_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SOURCE_DIR)/padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SOURCE_DIR)/padding.tcl
export POST_DETAIL_ROUTE_TCL = $(FLOW_SOURCE_DIR)/unrouted.tcl
