# ORFS design configuration of the self-test sequencer on ihp-sg13g2
flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))
project_root := $(abspath $(flow_dir)/..)
kit_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = lna60_seq
export DESIGN_NICKNAME = lna60_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(project_root)/rtl/lna60_seq.sv
export SDC_FILE = $(flow_dir)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# Die and core edges sit on the 0.48 um site and 0.42 um track grid. The core
# is over 100 um wide and 19 um inside the die, so the power ring fits.
export DIE_AREA = 0 0 153.6 151.2
export CORE_AREA = 19.2 18.9 134.4 132.3
export PLACE_DENSITY = 0.60

# tracks and global routing on the cells' grid
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill
# Decap cells break rule M1.b of the kit's DRC, so we place fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1

# detailed router seed
export OR_SEED = 7

# slack of each corner, written after the final report
export POST_FINAL_REPORT_TCL = $(flow_dir)/corner_slack.tcl
