# Trim register on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bulref_trim
export DESIGN_NICKNAME = bulref_trim
export PLATFORM = sky130hd

# read the SystemVerilog with yosys-slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/bulref_trim.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# repair at both corners of the 1.6 to 1.95 V supply
# The typical view stays in LIB_FILES for synthesis and the reports.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# One met5 strap needs a core of at least 27.2 um, so the block is set by the grid,
# not by its cells.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.50

# timing repair
# The tree is built first, then the SDC is read again with clock_tree_built set
# and both corners are repaired (see post_cts.tcl).
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BULREF_SDC = $(SDC_FILE)

# keep conb_1 clear of its neighbours
# A tie cell right beside some cells breaks npc.2, so it is padded before every
# legalisation.
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_FILLCELL_TCL = $(FLOW_DIR)/padding.tcl
