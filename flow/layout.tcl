# Routing checks and size of the final layout

read_db $::env(FLOW_ODB)
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]

drt::check_drc -output_file $::env(FLOW_DRC)
check_antennas

set die [$block getDieArea]
puts [format "die area %.1f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]

# fill and tap cells carry no logic
set cells 0
set skipped 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { [regexp {^sky130_fd_sc_hd__(fill|tapvpwrvgnd)_} $master] } {
    incr skipped
  } else {
    incr cells
  }
}
puts "cells $cells"
puts "fill and tap $skipped"
