# wake_seq on ihp-sg13g2 for the stock ORFS flow, which flow/run.sh runs under build/flow
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = wake_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/wake_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/wake_seq.sdc
export ABC_AREA           = 1

# Corners
# The flow repairs only the corners it loads: both ends of the VDDL range, as the analog corners take them.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The stock grid's TopMetal straps need a core some 55 um wide. The core's corner sits on the
# sites, the tracks and the rows, 17.5 um or more inside the die for the rings.
export DIE_AREA      = 0 0 95.52 97.02
export CORE_AREA     = 17.76 18.90 77.76 79.38
export PLACE_DENSITY = 0.6

# Pins on the top and bottom edges only: on the sides they run into the via stacks that join each
# row's rail to the ring, where the router spent a minute on one spacing error.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Tracks on the cells' grid
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock too, leaves and root alike.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port budgets count from the built tree: the SDC is read again after clock tree synthesis, and
# timing is repaired only then. SDC_FILE is unset in that step, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)

# Fill
# Decap cells are left out, and the fillers go in before detailed routing, so the router checks them.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/pre_route.tcl
