# controller on the kit's stock flow; LYSSRAM_ROOT is the project's root
export DESIGN_NAME = lyssram_ctrl
export DESIGN_NICKNAME = lyssram_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LYSSRAM_ROOT)/rtl/lyssram_ctrl.sv
export SDC_FILE = $(LYSSRAM_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# repair both corners, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(LYSSRAM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LYSSRAM_ROOT)/flow/fastroute.tcl

# filler only, without the stock list's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# AQ and DQ are timed against the enables, so neither side gets an output buffer
# of its own
export BUFFER_PORTS_ARGS = -inputs

# an input gates the clock ahead of the reference pins of AQ and DQ, and the
# flow's own report_checks -from never ends there
export SKIP_REPORT_METRICS = 1
