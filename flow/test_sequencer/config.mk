# Test sequencer on IHP SG13G2, stock ORFS flow
here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = test_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(here)/../../rtl/test_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/constraint.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 35
export MAKE_TRACKS = $(here)/tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# Both corners are repaired, so hold is fixed at the fast one too.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty limits every net, the clock included, to a fanout of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port delays follow the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)/post_cts.tcl

# Fill without decap cells goes in before detailed routing, where it routes clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(here)/fill.tcl
