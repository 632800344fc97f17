# pll_ctrl timing constraints

current_design pll_ctrl

# clocks
create_clock -name ref -period 20.0 [get_ports ref_clk]
create_clock -name fb -period 5.0 [get_ports fb]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# fb only reaches the Gray counter, which ref samples through two flops on its falling edge.
set_clock_groups -asynchronous -group [get_clocks ref] -group [get_clocks fb]

# register bus from the tile, on ref
set bus_inputs [get_ports {addr[*] wdata[*] we}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $bus_inputs
set_input_delay -clock ref -max 4.0 $bus_inputs
set_input_delay -clock ref -min 1.0 $bus_inputs

# vlow and vhigh come from the window comparator on vctrl, asynchronous to ref, and each
# reaches only the first of two synchroniser flops.
set window_inputs [get_ports {vlow vhigh}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $window_inputs
set_input_delay -clock ref 0.0 $window_inputs
set_false_path -from $window_inputs

# analog controls, status and read data, all leaving on ref
set_load 0.02 [all_outputs]
set_output_delay -clock ref -max 4.0 [all_outputs]
set_output_delay -clock ref -min 0.5 [all_outputs]

# rst_n asserts every reset at once and is released to the ref logic through reset_sync,
# whose recovery and removal are timed. The fb counter and its sampling flops leave reset
# straight from the port, untimed: a release next to an edge only offsets the count once,
# and every user of the count takes differences.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_input_delay -clock ref 4.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# 5 % on-chip variation, cells and wires
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
