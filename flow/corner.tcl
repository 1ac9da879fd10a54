# Worst setup and hold slack of the routed rx_logic at one library corner, in a session
# that loads only that corner's libraries. With both corners in one session, OpenSTA
# gives the divided clock the slow corner's latency up to its divider at the fast corner
# too, and reports hold misses at fast that are not there. flow/run calls this once a
# corner after the flow, on its final layout and extraction, and appends to
# 6_corners.rpt, which ebetail/flow_reports.py reads. Times in ps, as the SDC's.
foreach lib $::env(CORNER_LIBS) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# total power (W) at the tool's default switching activity
proc total_power {} {
  array set keys {}
  return [lindex [sta::design_power [sta::parse_scene keys]] 3]
}

set corner $::env(CORNER_NAME)
set out [open $::env(REPORTS_DIR)/6_corners.rpt a]
puts $out [format "corner %s setup_ws %.2f" $corner [sta::worst_slack -max]]
puts $out [format "corner %s hold_ws %.2f" $corner [sta::worst_slack -min]]
puts $out [format "corner %s power_mw %.4f" $corner [expr {1e3 * [total_power]}]]

# Every register input and output port must be timed: an endpoint that no clock or
# delay reaches, or a register that no clock reaches, leaves its paths out of the
# slacks above. An output port on which the SDC creates a clock (the forwarded word
# clock) is a clock's source, not a data endpoint, and is counted apart.
if { $::env(COUNT_ENDPOINTS) } {
  set clock_sources {}
  foreach clk [all_clocks] {
    foreach source [get_property $clk sources] { lappend clock_sources [get_full_name $source] }
  }
  set forwarded 0
  foreach check {unconstrained_endpoints unclocked_registers} \
          flags {{0 0 0 0 1 0 0} {0 0 0 1 0 0 0}} {
    set count 0
    # the first entry of each list is check_setup's message, the rest its objects
    foreach error [sta::check_timing_cmd {*}$flags] {
      foreach name [lrange $error 1 end] {
        if { [lsearch -exact $clock_sources $name] >= 0 } { incr forwarded } else { incr count }
      }
    }
    puts $out "$check $count"
  }
  puts $out "forwarded_clock_ports $forwarded"
}
close $out

# the worst paths behind those figures, for reading
foreach delay {max min} {
  report_checks -path_delay $delay -group_path_count 3 -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_corner_${corner}_paths.rpt
}
