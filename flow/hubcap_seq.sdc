# Sequencer constraints, 40 MHz frame clock

create_clock -name clk -period 25 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The flow reads this file again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Phase outputs
# They go straight to the switch drivers of the analog blocks, which get a
# fifth of the cycle.
set_output_delay -max 5 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Enable
# EN is asynchronous to CLK. It gates the clock at the AND2 and clears the
# two-flop synchroniser, which takes up its rise, so its recovery, removal and
# gating checks mean nothing. We keep only a bound of a fifth of the cycle on
# its delay to the gate and the synchroniser, and no hold check.
set_input_delay 0 -clock clk [get_ports EN]
set_max_delay 5 -ignore_clock_latency -from [get_ports EN]
set_false_path -hold -from [get_ports EN]

# Derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
