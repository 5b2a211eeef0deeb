# ACT LAG REPAIR
# The allowance is missed at the slow corner, so the stock hold repair will not delay act.
# Delay cells are kept out because their 1 ns at the slow corner overshoots the lag, and the
# buffers added are fixed so that setup repair after global routing cannot take them out.
set before [get_cells *]
set delay_cells [get_lib_cells {*/sky130_fd_sc_hd__dlygate* */sky130_fd_sc_hd__dlymetal*
  */sky130_fd_sc_hd__clkdlybuf*}]
set_dont_use $delay_cells
repair_timing -hold -allow_setup_violations -hold_margin $::env(HOLD_SLACK_MARGIN) -verbose
unset_dont_use $delay_cells
foreach cell [get_cells *] {
  if {[lsearch -exact $before $cell] < 0} {
    set_dont_touch $cell
  }
}

detailed_placement
check_placement -verbose
