# seq at 10 MHz (vdig domain, 1.08 to 1.32 V). Read by the flow at every stage, again after
# the clock tree (post_cts.tcl), and by sta.tcl on the routed design, one corner at a time.
current_design seq

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads: kit buffers drive the inputs; each output drives one sg13g2_buf_1
# (about 3 fF) ahead of its level shifter, and its wire
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# en and vin_ok are asynchronous (the bench's enable; the guard's VIN flag): their only
# loads are the AND ahead of the first synchroniser flop s1. Their delay is bounded, not
# timed against the clock's tree, and has no hold check.
set async_in [get_ports {en vin_ok}]
set_input_delay 0.0 -clock clk $async_in
set_max_delay 5.0 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# rst_n is an asynchronous reset of every flop, asserted and released with no relation to
# clk: bounded like the enables, so that its release reaches every flop within 5 ns; no
# removal check.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Outputs (en_bias en_amp boost ready, all flops) go through buffers to the VIN-domain
# shifters, which take up to 20 ns: the outside keeps 2 ns of the period, and asks no hold.
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
