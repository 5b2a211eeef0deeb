CONTROL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CONTROL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tickselect_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CONTROL_ROOT)/rtl/tickselect_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONTROL_ROOT)/flow/control.sdc
export CONTROL_TIMING = $(CONTROL_ROOT)/rtl/control_timing.svh

# CORNERS
# The flow repairs at the fast mode's libraries, and flow/run.py times the low-voltage mode's
# libraries after routing as well. The fast corner is the highest supply and the coldest
# library, which is the fastest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CONTROL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CONTROL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
# Repair aims 0.3 ns past the output budgets, which it cannot reach, so that the routed delays
# stay near the floor of the flow whatever the budgets are.
export SETUP_SLACK_MARGIN = 0.3

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# ACT OUTPUT CELLS
# Once the ports are buffered, act's flop and port buffer are fixed and kept from repair, so that
# a change elsewhere cannot resize or rebuffer the act path. CTS must reconnect the flop's clock
# pin, so the flop is released for CTS and its own repair, and fixed again afterwards.
export POST_GLOBAL_PLACE_TCL = $(CONTROL_ROOT)/flow/act_cells.tcl
export PRE_CTS_TCL = $(CONTROL_ROOT)/flow/act_clock.tcl
export POST_CTS_TCL = $(CONTROL_ROOT)/flow/act_cells.tcl

# CLOCK TREE
# Small buffers give the 24 flops less insertion delay than the default clkbuf_16. Dummy loads
# are kept out because their floating outputs get no parasitics, which flow/run.py rejects.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

export NUM_CORES = 1
