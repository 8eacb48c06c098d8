# cupel_ctrl through the stock ORFS flow on ihp-sg13g2
FLOW_DIR := $(dir $(DESIGN_CONFIG))
CUPEL_ROOT := $(abspath $(FLOW_DIR)..)

export DESIGN_NAME = cupel_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CUPEL_ROOT)/rtl/cupel_ctrl.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)synth_collapse.tcl
# The area script maps with ABC's delay-driven mapper and then sizes gates.
# On the collapsed logic it came out 0.15 to 0.3 ns faster at the slow corner
# than the speed script (synthesised netlist, no wires).
export ABC_AREA = 1

# sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.65

# The platform's tracks miss the cells' grid, so lay our own.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The DAC bits must reach cupel's level shifters early in their 2 ns period, and
# each drives a shifter's 128 fF input. The clock tree is built from sg13g2_buf_8
# and every port is buffered with sg13g2_buf_16.
export CTS_BUF_LIST = sg13g2_buf_8
export BUFFER_PORTS_ARGS = -buffer_cell sg13g2_buf_16

# Port budgets count from the tree's mean arrival, so timing repair waits
# until the constraints have been read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export CUPEL_SDC = $(SDC_FILE)

# Repair aims 0.1 ns past zero, so that the routed layout keeps some margin
# instead of stopping at the first positive estimate.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Filler only, because decap cells dropped into the routed layout are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
