# tinrail_ctrl in the kit's stock OpenROAD-flow-scripts (flow/run.sh calls its Makefile)
TINRAIL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = tinrail_ctrl
export DESIGN_NICKNAME = tinrail_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(TINRAIL_ROOT)/rtl/ctrl_pkg.sv $(TINRAIL_ROOT)/rtl/ctrl_loop.sv \
                       $(TINRAIL_ROOT)/rtl/ctrl_burst.sv $(TINRAIL_ROOT)/rtl/tinrail_ctrl.sv
export SDC_FILE      = $(TINRAIL_ROOT)/flow/constraint.sdc

# SystemVerilog through yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang

# Both timing corners in one session: the platform's slow (1.08 V, 125 C) and
# fast (1.32 V, -40 C) libraries, SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS = slow fast

# About 98,000 cells from synthesis (1.52 mm2 of cells): half the core filled
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65

# Placement by wire length and routability alone: timing-driven placement cannot
# close paths of several clock periods, and costs repeated repair on 98,000 cells
export GPL_TIMING_DRIVEN = 0

# Clock tree: Liberty's fanout limit of 8 binds the leaves; buffers on the root every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and 30% of the routing capacity held back
export MAKE_TRACKS   = $(TINRAIL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TINRAIL_ROOT)/flow/fastroute.tcl

# Timing repair. The next state takes several clock periods (see signoff/pending,
# ctrl_timing), so no repair can meet setup at 100 MHz; to keep the run short, the
# flow repairs setup on the worst endpoint only (TNS_END_PERCENT 0), repairs hold
# alone after the clock tree (flow/post_cts.tcl) and skips the repair after
# global routing.
export TNS_END_PERCENT         = 0
export HOLD_SLACK_MARGIN       = 0.05
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(TINRAIL_ROOT)/flow/post_cts.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1

# At most 20 iterations of the detailed router; what is left is counted as violations
export DETAILED_ROUTE_END_ITERATION = 20

# Worst setup and hold slack of each corner on the extracted routed design, into
# the flow's reports (6_corners.rpt), read by benches/flow.py
export POST_FINAL_REPORT_TCL = $(TINRAIL_ROOT)/flow/corner_report.tcl
