# Boot-load sequencer of Numbr on the kit's stock ORFS flow.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = numbr_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/numbr_seq.sv $(FLOW_DIR)/../rtl/numbr_clock_gate.sv
export VERILOG_INCLUDE_DIRS = $(FLOW_DIR)/../rtl
export SDC_FILE = $(FLOW_DIR)/numbr_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired to 0.1 ns, so that each corner timed alone stays positive.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring sits in the 20 um between core and die edge.
export DIE_AREA = 0 0 170 170
export CORE_AREA = 20 20 150 150
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too. At 100 um between buffers the tree
# had no buffer between root and leaves, and the root drove 16.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
# No latency balancing: it put five delay buffers on the synchroniser's branch to match
# the gated tree, and they toggle with CLK while the gate is closed (about 2 uA of the
# idle current). The paths from the synchroniser into the gated flops get hold repair
# instead. The tree is built of sg13g2_buf_4, not the platform's buf_8: at 10 MHz the
# buf_8 tree drew 3 uA more from VDDD over a load (35.6 against 32.6 uA), and buf_2 missed
# setup at slow by 0.03 ns.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -no_insertion_delay -buf_list sg13g2_buf_4

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Fillers only, because decap cells added after routing are not DRC-clean on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7
