# LOAD
set results $::env(GASPAR_RESULTS)
read_liberty $::env(GASPAR_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(GASPAR_SDC)
set_propagated_clock [all_clocks]

# REPORTS
if {![check_setup -verbose]} { error "check_setup found unconstrained or unclocked logic" }
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# WORST SLACK
foreach {side name} {max setup min hold} {
  if {![llength [find_timing_paths -path_delay $side]]} { error "no $name path was timed" }
  puts "${name}_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd $side]]]"
}
