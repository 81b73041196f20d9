# Sequencer through the stock ORFS flow for ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
HUBCAP_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = hubcap_seq
export DESIGN_NICKNAME = hubcap_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HUBCAP_ROOT)/rtl/hubcap_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/hubcap_seq.sdc
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Slow and fast Liberty
# The flow repairs only the corners it is given, so both are listed.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# A square core at 35% utilisation, inside the platform's 17.5 um margin for
# the power ring.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock gate at CLK
# The net from the port to the instantiated AND2 is marked dont_touch before
# the floorplan, so no repair step puts a buffer on it.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_clock_gate.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree as well as the data nets. The
# tree is built without dummy loads, because the final report's layout images
# stop on a dummy load's open output and leave the flow hanging.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -dont_use_dummy_load

# Timing repair
# Repair after the tree runs in our own hook, which reads the SDC again with
# the clock propagated. SDC_FILE is unset by then, so the path goes by its own name.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HUBCAP_SEQ_SDC = $(SDC_FILE)

# Fill
# Decap cells are left out, and the fillers go in before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

export NUM_CORES = 2
