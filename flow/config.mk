# encoder on ihp-sg13g2
export DESIGN_NAME = encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/encoder.sv
export SDC_FILE = $(DESIGN_DIR)/encoder.sdc
export ENCODER_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 30
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
# Buffer the outputs only. An input buffer takes about 0.09 ns of t's 0.30 ns at slow, and the
# arbiters were sized to drive a register input over a short wire.
export BUFFER_PORTS_ARGS = -outputs

# clock tree
# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 sinks at most, and buffers
# every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The port budgets follow the built tree, so timing is repaired after the constraints are read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
# fill cells, without the platform's decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl
