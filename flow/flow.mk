# settings shared by both tops; each config.mk sets LANE_FLOW to this folder first

export PLATFORM = ihp-sg13g2
export FLOW_VARIANT = lane

LANE_ROOT := $(abspath $(LANE_FLOW)/..)

# sources, read from rtl/ at run time, with the kit buffer in place of the behavioural clock root
export VERILOG_FILES = $(filter-out $(LANE_ROOT)/rtl/clock_root.sv,$(sort $(wildcard $(LANE_ROOT)/rtl/*.sv))) \
                       $(LANE_FLOW)/clock_root.v
export VERILOG_INCLUDE_DIRS = $(LANE_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 4000

# both corners repaired and reported
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
# at 30 % rather than 45 % the router's iterations over the whole design take a quarter less
# CPU time on rx_top, and the core takes half as much area again
export CORE_UTILIZATION ?= 30
export PLACE_DENSITY ?= 0.41
export MAKE_TRACKS = $(LANE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LANE_FLOW)/fastroute.tcl
export PRE_FLOORPLAN_TCL = $(LANE_FLOW)/pre_floorplan.tcl
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# one free site beside every cell: abutting cells are checked for pin access as a group,
# and those groups took three quarters of its time
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the tree with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LANE_FLOW)/post_cts.tcl
export LANE_SDC_FILE = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 5
export LANE_SETUP_REPAIR_ITERATIONS = 100
export LANE_SETUP_SLACK_MARGIN = 0.2

# a far-missed path makes the repair after global routing as long as the routing, and can
# stop the detailed router (DRT-9419); the final report shows what is left
export SKIP_INCREMENTAL_REPAIR = 1

# decap cells break the kit's rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export SKIP_REPORT_METRICS = 1
export POST_FINAL_REPORT_TCL = $(LANE_FLOW)/corner_report.tcl
export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 20
