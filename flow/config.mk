# daecol_cal in the kit's stock flow. benches/cal_flow.py copies these files and the RTL into its run folder.
export DESIGN_NAME = daecol_cal
export PLATFORM = ihp-sg13g2
export CAL_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(CAL_DIR)/daecol_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CAL_DIR)/daecol_cal.sdc

# The flow drops SDC_FILE before the post-CTS hook, which sources the SDC again
export CAL_SDC = $(SDC_FILE)

# Both Liberty corners in every repair (the platform's slow and fast lists)
export CORNERS = slow fast

# Floorplan
export DIE_AREA = 0 0 149.76 147.42
export CORE_AREA = 19.2 18.9 130.56 128.52
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(CAL_DIR)/tracks.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CAL_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05

# Route
export FASTROUTE_TCL = $(CAL_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Final report
export PRE_FINAL_REPORT_TCL = $(CAL_DIR)/final_spef.tcl
export POST_FINAL_REPORT_TCL = $(CAL_DIR)/corner_slack.tcl
