# lna_trim on the stock flow, ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = lna_trim
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/lna_trim.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export TRIM_SDC_FILE = $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/restore_clock.tcl

# abc period, the tester's 2 MHz clock as in the SDC
export ABC_CLOCK_PERIOD_IN_PS = 500000

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The cells take about 1200 um2, but the platform's power grid needs a core
# at least 53.6 um wide and high for its TopMetal stripes.
export CORE_AREA = 17.5 17.5 79.5 79.5
export DIE_AREA  = 0 0 97 97
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cell grid, which slows detailed routing.
export MAKE_TRACKS  = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 holds for the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
