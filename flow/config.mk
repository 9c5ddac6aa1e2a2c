# ds_controller through the stock ORFS flow on ihp-sg13g2 (flow/run.sh)
DRYSPAN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = ds_controller
export PLATFORM = ihp-sg13g2

# ORFS's own Verilog reader does not take the SystemVerilog of the controller, so it goes in through read_slang.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(DRYSPAN_ROOT)/rtl/ds_controller.sv
export SDC_FILE = $(DRYSPAN_ROOT)/flow/constraint.sdc

# Corners
# Repair and reports see both corners at once.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 55
export MAKE_TRACKS = $(DRYSPAN_ROOT)/flow/tracks.tcl

# Clock tree
# The Liberty's fanout limit of 8 holds on the clock too, so leaves get 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The SDC counts port delays from the tree's mean arrival, so it is read again once the tree is
# built and timing is repaired after that (flow/post_cts.tcl). ORFS drops SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DRYSPAN_ROOT)/flow/post_cts.tcl
export DRYSPAN_SDC = $(SDC_FILE)

# Routing
export FASTROUTE_TCL = $(DRYSPAN_ROOT)/flow/fastroute.tcl

# Decap cells inserted after detailed routing break the rules, so fill with plain fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst slack of each corner, for the flow bench
export POST_FINAL_REPORT_TCL = $(DRYSPAN_ROOT)/flow/corner_slack.tcl
