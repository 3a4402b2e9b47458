# Sigla logic on the kit's stock OpenROAD flow
FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sigla_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(FLOW_SRC)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SRC)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# timing repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair aims above zero: routed parasitics move the slacks by up to 0.2 ns from the estimates.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# clock tree: Liberty allows a fanout of 8, the tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree, so timing repair after CTS runs from our own script, which
# reads the SDC again once the tree exists. The flow unsets SDC_FILE by then, hence SIGLA_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SRC)/post_cts.tcl
export SIGLA_SDC = $(SDC_FILE)

# Routing tracks on the cells' grid, which the platform's tracks miss, and a global-route layer
# adjustment of 0.3 to match them.
export MAKE_TRACKS = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# Fillers go in after detailed routing, where decap cells are not DRC clean, so only plain fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
