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

# en is asynchronous (the bench's enable): its only load is the D pin of the first
# synchroniser flop s1. Its delay is bounded, not timed against the clock's tree, and has
# no hold check.
set_input_delay 0.0 -clock clk [get_ports en]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# rst_n and vin_ok (the guard's VIN flag) each clear every flop at once, through one AND
# (clr_n in seq.sv) into the flops' asynchronous clear, and both are asserted and released
# with no relation to clk: vin_ok's pulses may be shorter than a period. Recovery and
# removal against clk are not the timing that matters here. At a release every flop but s1
# has D equal to its cleared value until two edges later (s2 reads s1, still 0; the counter
# and the outputs follow s2), so a release inside a flop's recovery/removal window leaves
# it at 0 whichever way it resolves; s1, whose D (en) may be 1 at the release, is the
# synchroniser's first stage, and s2 is there to wait out its metastability. What matters
# is that the clear reaches every flop soon, on assert (the outputs fall within the 20 ns
# the bench allows) and on release (well inside the two periods before s2 can rise): each
# path from the two ports, through the AND to every clear pin, is bounded to 5 ns (this
# max delay takes the place of the recovery check), and has no removal check.
set clear_in [get_ports {rst_n vin_ok}]
set_input_delay 0.0 -clock clk $clear_in
set_max_delay 5.0 -ignore_clock_latency -from $clear_in
set_false_path -hold -from $clear_in

# Outputs (en_bias en_amp boost ready, all flops) go through buffers to the VIN-domain
# shifters, which take up to 20 ns: the outside keeps 2 ns of the period, and asks no hold.
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
