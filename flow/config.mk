# holdoff_logic on the stock flow

export DESIGN_NAME = holdoff_logic
export DESIGN_NICKNAME = holdoff_logic
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# Start from the project's own synthesis
# Its netlist keeps every gate at drive strength 1 for the power-down leakage, and it is
# the netlist that the logic testbench checks, so the flow's synthesis is skipped.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/logic/holdoff_logic.v
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export HOLDOFF_SDC = $(PROJECT_ROOT)/flow/constraint.sdc

# Time the slow and fast corners
# The kit has no view at 1.62 V or 1.98 V. The nearest ones are taken at -40 C, which is slower than
# 100 C at 1.60 V and faster for the small loads of hold paths at 1.95 V.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Keep added cells small
# Clock-tree, port and hold buffers stay at drive 1 or 2, because every added cell leaks in power-down.
export DONT_USE_CELLS = sky130_fd_sc_hd__*_4 sky130_fd_sc_hd__*_6 sky130_fd_sc_hd__*_8 \
    sky130_fd_sc_hd__*_12 sky130_fd_sc_hd__*_16

# Build the tree with no dummy loads and no delay buffers
# A dummy load is a cell with a floating output that leaks and stops the flow's final images. The
# delay buffers balanced the synchroniser flops against the clock gate and put six more clkbuf_2 on
# the ungated clock, which added 21 uA to the armed current at tt.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
    -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2}

# Keep the release flop on the rel port
export PRE_GLOBAL_PLACE_TCL = $(PROJECT_ROOT)/flow/pre_place.tcl
export POST_GLOBAL_PLACE_TCL = $(PROJECT_ROOT)/flow/post_place.tcl

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Repair after the tree with the propagated clock
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Repeatable runs
export OR_SEED = 42
export NUM_CORES = 2
