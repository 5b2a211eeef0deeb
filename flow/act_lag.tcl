# ACT BEHIND THE REQUEST OUTPUTS
# Read before the first timing update of the CTS step, because OpenSTA does not add a data
# check to the endpoints of a graph that is already timed. Later steps read it back from the
# SDC that this step writes.
proc port_driver {port} {
  foreach pin [get_pins -of_objects [get_nets $port]] {
    if {[get_property $pin direction] == "output"} {
      return $pin
    }
  }
  error "no driver on the net of port $port"
}

# OpenSTA takes no data check at a port, so act is checked at the output of its port buffer.
# Only the rise of act follows CLK, and the multicycle of -1 puts both sides on the same edge.
set act_driver [port_driver act]
if {![string match *buf* [get_property [get_cells -of_objects $act_driver] ref_name]]} {
  error "act is not driven by a port buffer"
}
foreach port [get_ports {rd wr lv ra[*] wd[*]}] {
  set_data_check -from [port_driver [get_name $port]] -rise_to $act_driver -hold 0.0
}
set_multicycle_path -hold -1 -to $act_driver
