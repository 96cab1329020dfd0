export DESIGN_NAME = rf_ctrl
export DESIGN_NICKNAME = rf_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RF_ROOT)/rtl/rf_ctrl.sv
export SDC_FILE = $(RF_ROOT)/logic/flow/rf_ctrl.sdc

# The platform's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# Slow and fast corners, each repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS = $(RF_ROOT)/logic/flow/make_tracks.tcl
export FASTROUTE_TCL = $(RF_ROOT)/logic/flow/fastroute.tcl

# One tie cell for each constant, as in the mapped netlist; the stock flow puts one beside each of 45 pins.
export SKIP_REPAIR_TIE_FANOUT = 1

# No decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The replica delay line, its loads, the clock gate and the hand-sized buffers keep their sizes.
# Those on nets of the clock are let go while the tree is built, which must rewire those nets.
export PRE_FLOORPLAN_TCL = $(RF_ROOT)/logic/flow/dont_touch.tcl
export PRE_CTS_TCL = $(RF_ROOT)/logic/flow/cts_release.tcl
export POST_CTS_TCL = $(RF_ROOT)/logic/flow/dont_touch.tcl

# The outputs leave through the hand-sized buffers, and the inputs come from the user's flip-flops.
export DONT_BUFFER_PORTS = 1
