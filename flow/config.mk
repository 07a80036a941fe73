# khc_cal through the stock OpenROAD flow

export DESIGN_NAME     = khc_cal
export DESIGN_NICKNAME = khc_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(KHC_ROOT)/rtl/khc_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KHC_ROOT)/flow/constraint.sdc

# repair and time both ends of the kit's Liberty
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# small die: about 130 cells
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# IHP's Liberty limits fanout to 8, the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(KHC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KHC_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
