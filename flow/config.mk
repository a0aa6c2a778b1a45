# Sequencer on sky130hd

flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
cell_libs := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# sequencer for the 2-bit macro, sequencer3 for the 3-bit variant
DESIGN_NAME ?= sequencer
export DESIGN_NAME
export PLATFORM = sky130hd
export VERILOG_FILES = $(flow_dir)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/sequencer.sdc

# Give abc the period, because the flow can't read it from this SDC and abc
# upsizes every cell without one. Half adders cost more transistors than gates.
export ABC_CLOCK_PERIOD_IN_PS = 62500
export ADDER_MAP_FILE :=

# Timing corners at both ends of the supply range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(cell_libs)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(cell_libs)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# Build the tree from small buffers without latency-balancing delay buffers,
# and leave the ports without buffers. Every transistor of the routed netlist
# is simulated in the whole-circuit transients, and every free-running clock
# buffer adds supply current.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
  -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2
export DONT_BUFFER_PORTS = 1

# Repair timing once the port delays refer to the built tree. The flow unsets
# SDC_FILE before that step, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# Reports and netlist of the routed design
export POST_FINAL_REPORT_TCL = $(flow_dir)/finish.tcl
export CELL_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

export NUM_CORES = 2
