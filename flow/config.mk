export DESIGN_NAME     = ldo_seq
export DESIGN_NICKNAME = ldo_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/ldo_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_ROOT)/flow/ldo_seq.sdc

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's power ring and TopMetal1 stripes need a core of about 100 um.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS   = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
