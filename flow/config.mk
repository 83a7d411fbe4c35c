export DESIGN_NAME = rf_cal_seq
export PLATFORM = ihp-sg13g2

RF_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# Only the sequencer's domain is synthesized. The always-on hold is spice/rf_cal_hold.sp and the domain's
# header spice/rf_cal_header.sp.
export VERILOG_FILES = $(RF_FLOW_DIR)/../rtl/rf_cal_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RF_FLOW_DIR)/constraint.sdc
export RF_SDC_FILE = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
# The domain's ports join the transistor hold inside the macro, so they get no buffers of their own.
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cell grid. These pitches and a lighter layer adjustment route in a third of the time.
export MAKE_TRACKS = $(RF_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(RF_FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
# Left to itself the tree is built of buf_8. buf_2 meets the 10 ns clock with the sequencer's sinks.
export CTS_BUF_LIST = sg13g2_buf_2
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RF_FLOW_DIR)/post_cts.tcl

# No decap cells in the fill, so that detailed routing stays clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
