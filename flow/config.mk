export DESIGN_NAME = flutia_seq
export PLATFORM = sky130hd

# the project root, from this file's own place, so the flow can run from any folder
FLUTIA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(FLUTIA_ROOT)/rtl/flutia_seq.sv
export SDC_FILE = $(FLUTIA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners, as sign-off takes them for sky130hd
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# the flow repairs without the 5% derate, which takes about 0.15 ns off hold along the clock tree
export HOLD_SLACK_MARGIN = 0.25

# the stock rule would read the 10 us period as 10 ns
export ABC_CLOCK_PERIOD_IN_PS = 10000000

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# legalisations
export PRE_DETAIL_PLACE_TCL = $(FLUTIA_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLUTIA_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(FLUTIA_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLUTIA_ROOT)/flow/padding.tcl
