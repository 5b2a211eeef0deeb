# ACT OUTPUT CELLS
# The masters are the ones that the flow chose for these cells before they were fixed.
set act_masters {flop sky130_fd_sc_hd__dfrtp_1 buffer sky130_fd_sc_hd__buf_6}

proc act_driver {net} {
  set drivers {}
  foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal]} {
      lappend drivers [$iterm getInst]
    }
  }
  if {[llength $drivers] != 1} {
    error "net [$net getName] has [llength $drivers] drivers, not one"
  }
  return [lindex $drivers 0]
}

set block [ord::get_db_block]
set port_net [[$block findBTerm act] getNet]
set buffer [act_driver $port_net]
if {[$buffer findITerm A] eq "NULL"} {
  error "act is driven by [[$buffer getMaster] getName], not a port buffer"
}
set buffer_input [[$buffer findITerm A] getNet]
set flop [act_driver $buffer_input]
if {![string match *__dfrtp_* [[$flop getMaster] getName]]} {
  error "act's buffer is driven by [[$flop getMaster] getName], not a flop"
}

foreach {role cell} [list flop $flop buffer $buffer] {
  set master [dict get $act_masters $role]
  if {[[$cell getMaster] getName] ne $master} {
    puts "act cells: $role [$cell getName] goes from [[$cell getMaster] getName] to $master"
    replace_cell [get_cells [$cell getName]] $master
  }
}
set_dont_touch [get_cells [list [$flop getName] [$buffer getName]]]
set_dont_touch [get_nets [list [$port_net getName] [$buffer_input getName]]]
puts "act cells: [$flop getName] [[$flop getMaster] getName] and\
  [$buffer getName] [[$buffer getMaster] getName] kept from repair"
