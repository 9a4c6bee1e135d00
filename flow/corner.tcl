set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb

# Only this corner's Liberty is read, because with both corners loaded the flow reports one slack for the two.
foreach library $::env(CORNER_LIBERTY) {
  read_liberty $library
}
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

puts "corner $::env(CORNER)"
check_setup -verbose
report_worst_slack -max
report_worst_slack -min

# WORST PATHS
foreach {check delay} {setup max hold min} {
  set path [lindex [find_timing_paths -path_delay $delay -sort_by_slack] 0]
  if { $path == "" } {
    puts "$check slack none"
    continue
  }
  set slack [format %.4f [get_property $path slack]]
  set start [get_full_name [get_property $path startpoint]]
  set end [get_full_name [get_property $path endpoint]]
  puts "$check slack $slack from $start to $end"
  report_checks -path_delay $delay -format full_clock_expanded
}
