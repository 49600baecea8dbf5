export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/sequencer.sdc

# SDC_FILE is unset when POST_CTS_TCL runs, so the hook reads the path from its own name.
export SEQUENCER_SDC = $(SDC_FILE)

# CORNERS
# The flow repairs and reports both corners at once. Hold is repaired to 0.1 ns, so a small
# difference between the flow's timer and a later one still leaves it met.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# ROUTING
# Without FASTROUTE_TCL the flow sets the layers and this adjustment itself, in place of the
# platform's 0.05. The wider margin for detailed routing makes it converge sooner.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree in the hook, once the port delays have been set against the
# registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
