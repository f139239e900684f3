export DESIGN_NAME = vt_ctrl
export PLATFORM = sky130hd

export CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/../..)

export VERILOG_FILES = $(CTRL_ROOT)/rtl/vt_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# the flow unsets SDC_FILE before CTS, so the post-CTS script finds the SDC under this name
export CTRL_SDC = $(CTRL_FLOW_DIR)/constraint.sdc

# corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan, one strap of met4 and of met5 across the core
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.5

# the port buffers would otherwise be delay cells, which slow SLEEP to READY
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# hand-instantiated cells kept, the tree repaired after CTS with the SDC sourced again
export POST_SYNTH_TCL = $(CTRL_FLOW_DIR)/kept_cells.tcl
export PRE_PDN_TCL = $(CTRL_FLOW_DIR)/release_cells.tcl
export POST_PDN_TCL = $(CTRL_FLOW_DIR)/kept_cells.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)/post_cts.tcl

# conb_1 padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(CTRL_FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CTRL_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(CTRL_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CTRL_FLOW_DIR)/padding.tcl
