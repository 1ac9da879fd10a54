# The flow's last report: worst setup and hold slack at each library corner of CORNERS,
# on the routed layout with its extracted parasitics and the SDC's 5% derate, the total
# power at each corner and the count of unconstrained endpoints. The flow calls it after
# its own final report (POST_FINAL_REPORT_TCL in config.mk), where the extraction is
# loaded and every clock is propagated. Times in ps, as the SDC's; benches/flow.py and
# ebetail/flow_reports.py read 6_corners.rpt.

# Total power (W) at one corner, at the flow's default switching activity
proc total_power { corner } {
  set keys(-corner) $corner
  return [lindex [sta::design_power [sta::parse_scene keys]] 3]
}

set corners_rpt $::env(REPORTS_DIR)/6_corners.rpt
set out [open $corners_rpt w]
puts $out "# rx_logic: worst slack at each library corner after routing, in ps"
foreach corner $::env(CORNERS) {
  puts $out [format "corner %s setup_ws %.2f" $corner [sta::worst_slack -corner $corner -max]]
  puts $out [format "corner %s hold_ws %.2f" $corner [sta::worst_slack -corner $corner -min]]
  puts $out [format "corner %s power_mw %.4f" $corner [expr {1e3 * [total_power $corner]}]]
}

# Every register input and output port must be timed: an endpoint that no clock or
# delay reaches, or a register that no clock reaches, leaves its paths out of the
# slacks above. check_setup's own lists are counted (the first entry of each is its
# message). An output port on which the SDC creates a clock (the forwarded word clock)
# is a clock's source, not a data endpoint, and is counted apart.
set clock_sources {}
foreach clk [all_clocks] {
  foreach source [get_property $clk sources] { lappend clock_sources [get_full_name $source] }
}
set forwarded 0
proc count_listed { errors } {
  global clock_sources forwarded
  set n 0
  foreach error $errors {
    foreach name [lrange $error 1 end] {
      if { [lsearch -exact $clock_sources $name] >= 0 } { incr forwarded } else { incr n }
    }
  }
  return $n
}
puts $out "unconstrained_endpoints [count_listed [sta::check_timing_cmd 0 0 0 0 1 0 0]]"
puts $out "unclocked_registers [count_listed [sta::check_timing_cmd 0 0 0 1 0 0 0]]"
puts $out "forwarded_clock_ports $forwarded"
close $out

# The worst paths behind those figures, for reading
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -group_path_count 3 \
      -format full_clock_expanded >> $::env(REPORTS_DIR)/6_corners_paths.rpt
  }
}
