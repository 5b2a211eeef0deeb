# ROUTED DESIGN AT ONE CORNER
read_liberty $::env(CONTROL_LIB)
read_db $::env(CONTROL_ODB)
read_sdc $::env(CONTROL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CONTROL_SPEF)

# ACT OUTPUT CELLS
# The routed act path must still run through the flop and buffer that the place hook kept
# from repair.
set act_net [[[ord::get_db_block] findBTerm act] getNet]
set act_cells {}
foreach stage {buffer flop} {
  set drivers {}
  foreach iterm [$act_net getITerms] {
    if {[$iterm isOutputSignal]} {
      lappend drivers [$iterm getInst]
    }
  }
  if {[llength $drivers] != 1 || ![$act_net isDoNotTouch]} {
    error "act's $stage is not kept from repair"
  }
  set cell [lindex $drivers 0]
  if {![$cell isDoNotTouch]} {
    error "act's $stage [$cell getName] is not kept from repair"
  }
  lappend act_cells "[$cell getName] [[$cell getMaster] getName]"
  if {$stage eq "buffer"} {
    set act_net [[$cell findITerm A] getNet]
  }
}
puts "act cells: [join $act_cells {, }]"

set reports $::env(CONTROL_REPORTS)
report_parasitic_annotation > $reports/annotation.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $reports/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt

# FIGURES
proc arrival {port min_max {edge -to}} {
  set paths [find_timing_paths $edge $port -path_delay $min_max]
  if {[llength $paths] != 1} {
    error "no timed path to [get_full_name $port]"
  }
  return [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
}

proc latest {ports} {
  set value -1e30
  foreach port $ports {
    set value [expr {max($value, [arrival $port max])}]
  }
  return $value
}

set requests [get_ports {rd wr lv ra[*] wd[*]}]
puts [format "figure setup_slack %.4f" [worst_slack -max]]
puts [format "figure hold_slack %.4f" [worst_slack -min]]
puts [format "figure act_earliest %.4f" [arrival [get_ports act] min -rise_to]]
puts [format "figure act_latest %.4f" [arrival [get_ports act] max -rise_to]]
puts [format "figure requests_latest %.4f" [latest $requests]]

# RECOVERY OF ACT'S CLEAR
# Slack with done falling as late after CLK as the benches show it at ss_cold. Taken before the
# clear arcs are enabled, so that the only path from done is the one into the clear pin.
set paths [find_timing_paths -fall_from [get_ports done] -path_delay max]
if {[llength $paths] != 1} {
  error "no recovery path from done"
}
puts [format "figure done_recovery_slack %.4f" [get_property [lindex $paths 0] slack]]

# ACT CLEAR FROM DONE
# Timed through the flop's clear arc, which OpenSTA leaves out by default.
set sta_preset_clear_arcs_enabled 1
set paths [find_timing_paths -rise_from [get_ports done] -fall_to [get_ports act] -path_delay max]
if {[llength $paths] != 1} {
  error "no path from done to act"
}
set points [get_property [lindex $paths 0] points]
set done_arrival [get_property [lindex $points 0] arrival]
set act_arrival [get_property [lindex $points end] arrival]
puts [format "figure act_clear %.4f" [expr {$act_arrival - $done_arrival}]]
