# gl_seq through OpenROAD-flow-scripts on sky130hd: the design configuration that flow/run.sh
# gives the stock flow as DESIGN_CONFIG. Paths count from this file's folder.
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = gl_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/gl_seq.sv)
export SDC_FILE      = $(FLOW_DIR)gl_seq.sdc
# yosys-slang reads the SystemVerilog (always_ff, logic) as the language defines it
export SYNTH_HDL_FRONTEND = slang

# The stock flow repairs one corner unless it is given two. Slow and fast are the Liberty files
# that sign-off takes for sky130hd: ss at 100 C and 1.60 V, ff at -40 C and 1.95 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired 50 ps past zero, so the routed design keeps some margin at the fast corner.
export HOLD_SLACK_MARGIN = 0.05

# About 70 logic cells and 46 taps, 845 um2, in a 60 um square core (25% used): the stock power
# grid's met4 and met5 stripes (27 um pitch) cross it, the twelve pins sit 10 um from the rows,
# and routing is easy. The core's corners lie on the rows' grid (0.46 by 2.72 um sites).
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10.12 10.88 69.92 70.72

# Padding for the tie cell at every legalisation (flow/conb_padding.tcl says why)
export PRE_DETAIL_PLACE_TCL            = $(FLOW_DIR)conb_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)conb_padding.tcl
export PRE_CTS_TCL                     = $(FLOW_DIR)conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(FLOW_DIR)conb_padding.tcl

# Fixed seed of the detailed router
export OR_SEED = 1
