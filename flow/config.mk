export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# repair at both corners, as the bench judges them
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a layer adjustment of 0.3 where the platform has 0.05
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# decap cells left out, so that the fill before detailed routing stays clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export SKIP_REPORT_METRICS = 1
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# repair gives up sooner on the paths that sizing cannot close
export SKIP_LAST_GASP = 1
export TNS_END_PERCENT = 20

# a site either side of every cell keeps pin access short in detailed routing
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
