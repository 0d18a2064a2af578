# ORFS design configuration of wake_ctrl on ihp-sg13g2
# WAKE_CTRL_ROOT is the project's root, set by flow/run_flow.sh.
export DESIGN_NAME = wake_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(WAKE_CTRL_ROOT)/rtl/wake_ctrl.sv
export SDC_FILE      = $(WAKE_CTRL_ROOT)/flow/wake_ctrl.sdc

# Port buffers stay out, because every cell leaks into the power-down current at fast, 125 C.
export DONT_BUFFER_PORTS = 1

# The double-drive AOI that synthesis picked for one count bit leaks twice the single one, with
# slack to spare.
export DONT_USE_CELLS += sg13g2_a21oi_2

# floorplan
# The kit's power grid needs a core of about 55 um for its TopMetal1 straps, more than the
# cells need.
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(WAKE_CTRL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(WAKE_CTRL_ROOT)/flow/fastroute.tcl

# no decap cells in the fill, and metal and active fill for the kit's density rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# both corners in every repair, with hold margin
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree drives ten flops at 32 MHz, and its buffers leak in power-down, so it takes the
# smallest one.
export CTS_BUF_LIST = sg13g2_buf_1

# ORFS's own CTS arguments with the dummy load left out, because the inverter that CTS adds to
# balance the leaves leaks 17 nA in power-down at fast, 125 C.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load

# Timing repair after the tree runs in POST_CTS_TCL with the propagated clock. ORFS unsets
# SDC_FILE by then, so the path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WAKE_CTRL_ROOT)/flow/post_cts.tcl
export WAKE_CTRL_SDC          = $(SDC_FILE)
