# MODE
# CONTROL_MODE picks the bench cycle and the clock-to-output allowance (fast by default).
set control_mode fast
if {[info exists ::env(CONTROL_MODE)]} {
  set control_mode $::env(CONTROL_MODE)
}
array set control_cycle {fast 8.0 lv 12.0}
array set control_allowance {fast 1.0 lv 2.0}
set period $control_cycle($control_mode)
set allowance $control_allowance($control_mode)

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

# done can fall as late as 1.14 ns ahead of the next CLK edge (ss_cold at 1.35 V), so the
# recovery of act's flop is checked with done falling 1.0 ns ahead of the edge in both modes.
# It falls only after a whole access, which the benches give as 3.1 ns from CLK to Q in fast
# mode and 5.8 ns in low-voltage mode (ff_hot at 1.62 and 1.35 V), so removal is checked
# against floors well below those.
array set done_floor {fast 2.0 lv 4.0}
set_input_delay -clock clk -max [expr {$period - 1.0}] [get_ports done]
set_input_delay -clock clk -min $done_floor($control_mode) [get_ports done]

# OUTPUTS
# Loads are the macro's gates on each net plus about 100 um of wire. wr drives the sixteen
# write drivers and the write row gates.
set_load 0.03 [all_outputs]
set_load 0.15 [get_ports wr]
set_output_delay -clock clk -max [expr {$period - $allowance}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# EXCEPTIONS
# RST_N and done reach the outputs only through the flops' clear arcs, which OpenSTA leaves
# untimed by default, so they need no exception. Their recovery and removal are timed.
# At a CLK edge act can only rise (its flop loads act | CE), so a fall launched there is false.
set_false_path -from [all_registers] -fall_to [get_ports act]
