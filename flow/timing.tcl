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

# The clock groups leave the Gray bus untimed, so we measure its skew at the sampling flops.
# It must stay well under one fb period for the sample to be off by one count at most.
set pins [get_pins -hierarchical {counter.sample[*]$_DFF_NN0_/D}]
set earliest 1e30
set latest -1e30
foreach pin $pins {
  foreach delay {min max} {
    foreach path [find_timing_paths -unconstrained -through $pin -path_delay $delay] {
      set arrival [get_property [lindex [get_property $path points] end] arrival]
      set earliest [expr {min($earliest, $arrival)}]
      set latest [expr {max($latest, $arrival)}]
    }
  }
}
puts "gray bits [llength $pins]"
puts [format "gray skew %.4f" [expr {$latest - $earliest}]]

# Clock gates: the enable's setup and hold at each kit gate, which the library times as a
# check on GATE against the rising CLK.
set gate_pins {}
foreach inst [get_cells *] {
  if {[string match sky130_fd_sc_hd__dlclkp_* [get_property $inst ref_name]]} {
    foreach pin [get_pins -of_objects $inst] {
      if {[get_property $pin lib_pin_name] eq "GATE"} {
        lappend gate_pins $pin
      }
    }
  }
}
set gates [llength $gate_pins]
foreach {name delay} {setup max hold min} {
  set worst 1e30
  foreach pin $gate_pins {
    foreach path [find_timing_paths -to $pin -path_delay $delay] {
      set worst [expr {min($worst, [get_property $path slack])}]
    }
  }
  # a path's slack property is in ns already
  puts [format "gate %s %.4f" $name $worst]
}
puts "gate count $gates"

report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
