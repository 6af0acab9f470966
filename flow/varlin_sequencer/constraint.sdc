current_design varlin_sequencer

# CLOCK
set period 62.5
create_clock -name clk_run -period $period [get_ports clk_run]
set_clock_uncertainty -setup 0.1 [get_clocks clk_run]
set_clock_uncertainty -hold 0.05 [get_clocks clk_run]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# RESET FROM THE SYNCHRONIZER
# awake leaves the always-on block's second synchronizer flop on the same clk_run edge,
# at least its clock-to-output time later, so its removal check against this block's
# tree is a real race.
set_input_delay -clock clk_run -max 5 [get_ports awake]
set_input_delay -clock clk_run -min 0.2 [get_ports awake]

# COMPARATOR OUTPUTS
# They hold for 1 ns after clk at the macro pin, and this block's clock comes after the
# clock stop (0.32 ns at slow in the joined timing), so the hold budget here is less.
set_input_delay -clock clk_run -max 15 [get_ports {c1 c5 f1 f2 f3}]
set_input_delay -clock clk_run -min 0.65 [get_ports {c1 c5 f1 f2 f3}]

# TO THE ALWAYS-ON BLOCK
# Every output passes an isolation AND there. The hold of the paths into the code
# register and its clock gate is checked in the joined timing of both blocks.
set_output_delay -clock clk_run -max 5 [all_outputs]
set_output_delay -clock clk_run -min 0 [all_outputs]
