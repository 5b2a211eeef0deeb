# ACT BEHIND THE REQUEST OUTPUTS
# Read before the first timing update of the CTS step, because OpenSTA does not add a data
# check to the endpoints of a graph that is already timed. Later steps read it back from the
# SDC that this step writes.
proc net_driver {net} {
  foreach pin [get_pins -of_objects $net] {
    if {[get_property $pin direction] == "output"} {
      return $pin
    }
  }
  error "no driver on net [get_full_name $net]"
}

proc port_driver {port} {
  return [net_driver [get_nets $port]]
}

proc cell_input {cell} {
  set inputs {}
  foreach pin [get_pins -of_objects $cell] {
    if {[get_property $pin direction] == "input"} {
      lappend inputs $pin
    }
  }
  return $inputs
}

# act leaves its flop through a gate that done also drives, so that done clears act without
# the lag. The check is made on the flop's side of that gate, so the hold repair after CTS
# puts the lag buffers there, out of the clear path.
set act_buffer [get_cells -of_objects [port_driver act]]
if {![string match *buf* [get_property $act_buffer ref_name]]} {
  error "act is not driven by a port buffer"
}
set act_gate [get_cells -of_objects [net_driver [get_nets -of_objects [cell_input $act_buffer]]]]
set registers {}
foreach register [all_registers -cells] {
  lappend registers [get_full_name $register]
}
set act_pin {}
foreach pin [cell_input $act_gate] {
  set source [get_cells -of_objects [net_driver [get_nets -of_objects $pin]]]
  if {[lsearch -exact $registers [get_full_name $source]] >= 0} {
    lappend act_pin $pin
  }
}
if {[llength $act_pin] != 1} {
  error "the gate before act's port buffer has [llength $act_pin] inputs from a flop"
}

# OpenSTA takes no data check at a port, so the requests are checked at their port buffers.
# Only the rise of act follows CLK, and the multicycle of -1 puts both sides on the same edge.
foreach port [get_ports {rd wr lv ra[*] wd[*]}] {
  set_data_check -from [port_driver [get_name $port]] -rise_to $act_pin -hold 0.0
}
set_multicycle_path -hold -1 -to $act_pin
