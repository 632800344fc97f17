# One view of the routed controller, with its extracted parasitics

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

report_clock_properties
check_setup -verbose

foreach {name delay} {setup max hold min} {
  set slack [sta::worst_slack_cmd $delay]
  puts [format "worst %s %.4f" $name [expr {$slack * 1e9}]]
}

report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
