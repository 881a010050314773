export DESIGN_NAME = pz_encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/pz_encoder.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both ends of the standard-cell library
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan
# the platform's power ring needs a core of about 100 um a side, far more than
# the encoder's cells, so the area is fixed rather than taken from a utilisation
export DIE_AREA = 0 0 136.32 139.86
export CORE_AREA = 17.76 18.9 118.56 120.96
export PLACE_DENSITY = 0.65

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
