current_design ctrl

# clk_bb at the wide range's tone period; the narrow range is 20 times slower
create_clock -name clk_bb -period 615 [get_ports clk_bb]
set_clock_uncertainty -setup 0.2 [get_clocks clk_bb]
set_clock_uncertainty -hold 0.05 [get_clocks clk_bb]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_bb]
}

# ports, driven and loaded by the input buffers' gate drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DATA, RANGE and ENABLE are asynchronous to clk_bb and each enters a two-flop synchroniser (ENABLE
# through the asynchronous clear of its own). Their delays stand for the input buffers and wiring,
# and only a bound on the way to the first stage is kept, with no hold or removal check.
set async_inputs [get_ports {data range_pin enable}]
set_input_delay -clock clk_bb -max 5 $async_inputs
set_input_delay -clock clk_bb -min 1 $async_inputs
set_max_delay 20 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# outputs steer the analog switches through the gate drivers
set_output_delay -clock clk_bb -max 5 [all_outputs]
set_output_delay -clock clk_bb -min 0 [all_outputs]

# derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
