CONTROL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CONTROL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tickselect_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CONTROL_ROOT)/rtl/tickselect_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONTROL_ROOT)/flow/control.sdc

# CORNERS
# The slow corner is the fast mode's library, and flow/run.py times the low-voltage one after
# routing. The fast corner is the highest supply and the coldest library, which is the fastest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CONTROL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CONTROL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# CLOCK TREE
# Small buffers give the 24 flops less insertion delay than the default clkbuf_16.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# ACT LAG
export PRE_CTS_TCL = $(CONTROL_ROOT)/flow/act_lag.tcl
export POST_CTS_TCL = $(CONTROL_ROOT)/flow/post_cts.tcl

export NUM_CORES = 1
