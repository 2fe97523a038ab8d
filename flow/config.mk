export DESIGN_NAME     = begzeta_search
export DESIGN_NICKNAME = begzeta_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(BEGZETA_ROOT)/rtl/begzeta_search.sv
export SDC_FILE           = $(BEGZETA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timed at both kit corners, so that the flow repairs hold at fast and setup at slow
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# the kit's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks are off the cells' grid (0.48 um sites, 3.78 um rows), so Metal1 to
# Metal5 get pitches of 0.48 in x and 0.42 in y, and global routing a layer adjustment of 0.3.
export MAKE_TRACKS   = $(BEGZETA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BEGZETA_ROOT)/flow/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner worst slacks written into the flow's own reports
export POST_FINAL_REPORT_TCL = $(BEGZETA_ROOT)/flow/corner_slack.tcl
