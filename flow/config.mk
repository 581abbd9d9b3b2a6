# sar_control on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sar_control
export DESIGN_NICKNAME = sar_control
export PLATFORM = ihp-sg13g2

# Netlist written from the synthesis that the adc bench simulates
export SYNTH_NETLIST_FILES = $(WORK_HOME)/sar_control.v
export SDC_FILE = $(FLOW_DIR)/sar_control.sdc
export SAR_SDC = $(FLOW_DIR)/sar_control.sdc

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Keep the delay cells and clock drivers, and leave the ports unbuffered,
# because their drivers are sized for the analog loads
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_cells.tcl
export DONT_BUFFER_PORTS = 1

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL = $(FLOW_DIR)/cts_nets.tcl

# Build no delay against the level loop clock: ck_update lags ck_sam by its
# delay cells on purpose, and balancing the two trees would undo that
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -no_insertion_delay

# Repair after the tree with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Restore the ck_sam waveform, which the reference SDC step of global
# routing drops
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_grt.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
