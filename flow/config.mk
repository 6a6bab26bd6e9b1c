# cf_seq through the stock OpenROAD flow on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = cf_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cf_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Timing corners
# The kit's own Liberty, the same views the transistor benches take the cells from
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock entry
# The entry gate and the clock gate are marked dont_touch before the first
# repair. No port gets a buffer: one on clk would draw current in sleep, and
# the others would add only leakage, since every port is wired inside the macro.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/clock_entry.tcl
export DONT_BUFFER_PORTS = 1

# Floorplan
# The cells need a fifth of this core. The stock power grid's TopMetal straps
# (75.6 um pitch, 13.6 um offset) fail on a core much under 60 um wide.
# Die and core corners sit on multiples of 3.36 um, so both track pitches
# (0.48 and 0.42) and the 3.78 um rows start on the same grid.
export DIE_AREA = 0 0 94.08 94.08
export CORE_AREA = 16.8 16.8 77.28 77.28
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# The Liberty fanout limit of 8 also binds the tree's leaves. CTS_ARGS
# replaces the stock argument list, so it repeats both settings, and it keeps
# out the dummy loads that CTS adds to balance the tree. Such an inverter
# drives nothing and only costs current.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load

# Fill
# No decap cells, and the fill is placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl
