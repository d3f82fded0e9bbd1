export DESIGN_NAME = chathresh_dec
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/chathresh_dec.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/chathresh_dec.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the post-tree script
# finds the constraints under this name
export CHATHRESH_SDC = $(SDC_FILE)

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too. At 100 um between
# buffers the root drove all 16 leaf buffers.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# FILL
# Decap cells are only clean when placed before detailed routing, so the
# fill after routing takes none.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
