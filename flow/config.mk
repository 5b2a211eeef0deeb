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
# The output budgets are the routed delays themselves, rounded up to 10 ps. Repair aims 0.3 ns
# past them, because with no margin the routed delays moved by up to 20 ps from one budget to
# the next.
export SETUP_SLACK_MARGIN = 0.3

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# CLOCK TREE
# Small buffers give the 24 flops less insertion delay than the default clkbuf_16. Dummy loads
# are kept out because their floating outputs get no parasitics, which flow/run.py rejects.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

export NUM_CORES = 1
