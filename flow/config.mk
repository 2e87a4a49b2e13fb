# ORFS configuration of the calibration search logic (afc_sar), ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = afc_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/afc_sar.sv
export SDC_FILE = $(FLOW_DIR)/afc_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# RESET and REP reset to 1, which synthesis maps onto a reset flop with inverters on D and Q.
# With the Q-only flops barred, those outputs come from sg13g2_dfrbp_1's Q_N pin, not an inverter.
export DONT_USE_CELLS += sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# The Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
