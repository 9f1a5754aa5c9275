project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM = asap7
export DESIGN_NAME = rx_ctrl
export DESIGN_NICKNAME = rx_ctrl

# packages first, then the modules
packages := $(project)/rtl/rx_ctrl_cfg_pkg.sv $(project)/rtl/rx_ctrl_pkg.sv
export VERILOG_FILES = $(packages) $(filter-out $(packages),$(sort $(wildcard $(project)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(project)/flow/rx_ctrl.sdc

# low-threshold cells, as the rest of the slice
export ASAP7_USE_VT = LVT

# synthesis on the slow library, timing at both ends
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# abc would otherwise take the first period in the SDC, which is ck2g's
export ABC_CLOCK_PERIOD_IN_PS = 1000
# left to abc, because the kit's full adder cells turn every adder into a ripple chain
export ADDER_MAP_FILE =

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45
# a free site beside every cell, because abutted cells made pin access search row patterns
# for about five CPU minutes in global route and again in detailed route
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# global route layers and their derating
export FASTROUTE_TCL = $(project)/flow/fastroute.tcl

# ck1g's driver and port net; these hooks and global route also drop to one thread
export PRE_GLOBAL_PLACE_TCL = $(project)/flow/keep_ck1g.tcl
export PRE_CTS_TCL = $(project)/flow/pre_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(project)/flow/one_thread.tcl

# repair
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 10

# detailed route
export OR_SEED = 7
