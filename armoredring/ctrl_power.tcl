# Locked-state power of the controller's netlist, with the activity of its own simulation

read_liberty $::env(CTRL_LIB)
read_verilog $::env(CTRL_NETLIST)
link_design $::env(CTRL_TOP)

# In lock fb runs at the reference's 50 MHz.
create_clock -name ref -period 20.0 [get_ports ref_clk]
create_clock -name fb -period 20.0 [get_ports fb]
set_clock_groups -asynchronous -group [get_clocks ref] -group [get_clocks fb]
if {$::env(CTRL_SPEF) ne ""} {
  read_spef $::env(CTRL_SPEF)
  set_propagated_clock [all_clocks]
}

read_vcd -scope $::env(CTRL_SCOPE) $::env(CTRL_VCD)
report_activity_annotation

puts "ctrl_power begin total"
report_power -digits 6
puts "ctrl_power end total"

set leaves {}
foreach cell [get_cells -hierarchical *] {
  if {![get_property $cell is_hierarchical]} {
    lappend leaves $cell
  }
}
puts "ctrl_power begin instances"
report_power -digits 6 -instances $leaves
puts "ctrl_power end instances"
