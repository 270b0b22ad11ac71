export DESIGN_NAME = counter
export PLATFORM = ihp-sg13g2

COUNTER_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(COUNTER_DIR)/../..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(COUNTER_DIR)/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export COUNTER_SDC = $(COUNTER_DIR)/constraint.sdc

# synthesis
export ABC_AREA = 1
# the platform reads the period from the SDC's text, which names it through a variable
export ABC_CLOCK_PERIOD_IN_PS = 500000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export MAKE_TRACKS = $(COUNTER_DIR)/make_tracks.tcl
# the rails' via stacks under the side rings crowd Metal3 pins beside them, so the pins go on the top and bottom edges
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COUNTER_DIR)/post_cts.tcl

# the clock tree keeps to Liberty's fanout limit of 8, at its leaves and at its root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(COUNTER_DIR)/fastroute.tcl
# decap cells put in as filler after routing are not clean, so the filler is plain
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# report
export POST_FINAL_REPORT_TCL = $(COUNTER_DIR)/corner_slack.tcl
