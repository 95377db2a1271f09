# ------------------------------------------------------------------------------
# config.mk   stock-flow settings of the sequencer
# ------------------------------------------------------------------------------
export DESIGN_NAME            = sequencer
export DESIGN_NICKNAME        = sequencer
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(SEQUENCER_ROOT)/flow/sequencer.sdc
export SEQUENCER_SDC          = $(SDC_FILE)

# both corners, slow and fast, in every repair
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.1

# floorplan
export CORE_UTILIZATION       = 25
export CORE_ASPECT_RATIO      = 1
export PLACE_DENSITY          = 0.60

# Track pitches on the cells' own grid, with a lighter global-route adjustment.
export MAKE_TRACKS            = $(SEQUENCER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL          = $(SEQUENCER_ROOT)/flow/fastroute.tcl

# Liberty fanout of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# repair after the tree, with the tree marked as built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_ROOT)/flow/post_cts.tcl

# filler only, no decap
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
