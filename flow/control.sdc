# MODE
# CONTROL_MODE picks the figures of one bench mode (fast by default).
set control_mode fast
if {[info exists ::env(CONTROL_MODE)]} {
  set control_mode $::env(CONTROL_MODE)
}
if {$control_mode ni {fast lv}} {
  error "CONTROL_MODE is '$control_mode', not fast or lv"
}

# CONTROL TIMING
# The benches read the same file. CONTROL_TIMING names it because the flow copies this SDC
# away from the tree.
if {![info exists ::env(CONTROL_TIMING)]} {
  error "CONTROL_TIMING is not set"
}
set timing_file [open $::env(CONTROL_TIMING) r]
set timing_text [read $timing_file]
close $timing_file

proc control_figure {name} {
  set pattern "^\\s*`define\\s+${name}\\s+(\\d+(?:\\.\\d+)?)\\s*(?://.*)?$"
  if {![regexp -line $pattern $::timing_text -> value]} {
    error "no `define $name in $::env(CONTROL_TIMING)"
  }
  return $value
}

set suffix [string toupper $control_mode]
set period [control_figure CYCLE_$suffix]
set clock_to_act [control_figure CLOCK_TO_ACT_$suffix]
set clock_to_request [control_figure CLOCK_TO_REQUEST_$suffix]
set done_fall [control_figure DONE_FALL_$suffix]

# BUDGETS
# The flow places and repairs against the harness figures less their margin, because with the
# whole harness figure as budget the routed delays grew into the margin (by up to 50 ps) and the
# lead of act past its bound. Sign-off timing sets CONTROL_BUDGET to harness and times against
# the harness figures themselves, so its setup slack is the margin left.
set control_budget flow
if {[info exists ::env(CONTROL_BUDGET)]} {
  set control_budget $::env(CONTROL_BUDGET)
}
if {$control_budget ni {flow harness}} {
  error "CONTROL_BUDGET is '$control_budget', not flow or harness"
}
proc less_margin {figure} {
  set margin [control_figure HARNESS_MARGIN]
  set share [control_figure HARNESS_MARGIN_SHARE]
  return [expr {min($figure - $margin, $figure / (1.0 + $share))}]
}
if {$control_budget eq "flow"} {
  set clock_to_act [less_margin $clock_to_act]
  set clock_to_request [less_margin $clock_to_request]
}

# CLOCK
create_clock -name clk -period $period [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The microcontroller drives every input through a buf_1 with 100 ps edges and changes the
# request half a cycle ahead of CLK, as in the benches. The minimum of 0 allows a launch on
# the same edge.
set mcu_inputs [get_ports {RST_N CE WE MODE A[*] D[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X \
  -input_transition_rise 0.1 -input_transition_fall 0.1 [all_inputs]
set_input_delay -clock clk -max [expr {$period / 2.0}] $mcu_inputs
set_input_delay -clock clk -min 0.0 $mcu_inputs

# The recovery of act's flop is checked with done falling as late as the pattern benches show
# it after CLK at ss_cold. For removal, done rises no earlier than the fastest access (3.1 ns
# in fast mode and 5.8 ns in low-voltage mode from CLK to Q at ff_hot) and falls later still,
# so the floors sit well below those.
array set done_floor {fast 2.0 lv 4.0}
set_input_delay -clock clk -max $done_fall [get_ports done]
set_input_delay -clock clk -min $done_floor($control_mode) [get_ports done]

# OUTPUTS
# Loads are the macro's gates on each net plus about 100 um of wire. wr drives the sixteen
# write drivers and the write row gates.
set requests [get_ports {rd wr lv ra[*] wd[*]}]
set_load 0.03 [all_outputs]
set_load 0.15 [get_ports wr]
set_output_delay -clock clk -max [expr {$period - $clock_to_act}] [get_ports act]
set_output_delay -clock clk -max [expr {$period - $clock_to_request}] $requests
set_output_delay -clock clk -min 0.0 [all_outputs]

# EXCEPTIONS
# RST_N and done reach the outputs only through the flops' clear arcs, which OpenSTA leaves
# untimed by default, so they need no exception. Their recovery and removal are timed.
# At a CLK edge act can only rise (its flop loads act | CE), so a fall launched there is false.
set_false_path -from [all_registers] -fall_to [get_ports act]
