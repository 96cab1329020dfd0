export DESIGN_NAME = rf_ctrl
export DESIGN_NICKNAME = rf_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RF_ROOT)/rtl/rf_ctrl.sv $(RF_ROOT)/rtl/rf_pwrseq.sv
export SDC_FILE = $(RF_ROOT)/logic/flow/rf_ctrl.sdc

# The platform's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# Slow and fast corners, each repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# The clock is distributed as the RTL draws it, clk_core from the clock gate's inv_8 to about 50 clock
# pins, so the tree builder is pointed at the net between the gate's NAND2 and inverter, which has one
# load and is left as it is. A built tree (of buf_4 or buf_1, with balancing buffers) added 0.4 to 0.7 ns
# of latency, hold buffers on every data input, a read access of 2.5 to 3.0 ns at ss, and 0.69 to
# 0.72 mW of active power against 0.6 mW.
export CTS_ARGS = -clk_nets u_pwrseq.clk_core_b

# Tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS = $(RF_ROOT)/logic/flow/make_tracks.tcl
export FASTROUTE_TCL = $(RF_ROOT)/logic/flow/fastroute.tcl

# One tie cell for each constant, as in the mapped netlist; the stock flow puts one beside each of 45 pins.
export SKIP_REPAIR_TIE_FANOUT = 1

# No decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The replica delay line, its loads, the clock gate and the hand-sized buffers keep their sizes.
export PRE_FLOORPLAN_TCL = $(RF_ROOT)/logic/flow/dont_touch.tcl

# The outputs leave through the hand-sized buffers, and the inputs come from the user's flip-flops.
export DONT_BUFFER_PORTS = 1
