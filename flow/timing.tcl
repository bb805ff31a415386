# one corner a session, so the generated enables never mix two corners' latencies
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

proc slack_ns { paths } {
  if { [llength $paths] == 0 } {
    error "no constrained path"
  }
  set worst [get_property [lindex $paths 0] slack]
  foreach path $paths {
    set worst [expr {min($worst, [get_property $path slack])}]
  }
  return [format %.4f $worst]
}

set setup [slack_ns [find_timing_paths -path_delay max]]
set hold [slack_ns [find_timing_paths -path_delay min]]
set matched [slack_ns [find_timing_paths -path_delay max -to [get_ports {AQ[*] DQ[*]}]]]

report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_checks -path_delay max -to [get_ports {AQ[*] DQ[*]}] -digits 3
check_setup -verbose

puts "corner = $::env(FLOW_CORNER)"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "matched_slack_ns = $matched"
