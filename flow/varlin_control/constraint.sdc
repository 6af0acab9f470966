current_design varlin_control

# CLOCK
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [get_ports {code[*] valid}]
set_load 0.02 [get_ports {clk_run awake sleep sample ladder_en strobe_c1 strobe_c5 strobe_f}]
# The selects run 250 to 300 um down the bank's r3 end to the mux.
set_load 0.05 [get_ports {seg[*] fsel[*]}]

# ASYNCHRONOUS INPUTS
# pd stops the clock and clears every register at once, and its release passes the
# two-flop synchronizer, so no path from it is timed.
set_false_path -from [get_ports pd]
# rst_n is released by a register of the loop's logic on clk, whose own tree and
# clock-to-output time put it at least 1 ns after the edge.
set_input_delay -clock clk -max 12.5 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# COMPARATOR OUTPUTS
# The strobe leaves within 5 ns of the edge and the comparators decide within 10 ns.
set_input_delay -clock clk -max 15 [get_ports {f1 f2 f3}]
set_input_delay -clock clk -min 1 [get_ports {f1 f2 f3}]

# SEQUENCER OUTPUTS
# Launched on clk_run behind the clock stop and the sequencer's tree. Their hold into the
# code register is a race between the two trees, which the joined timing of both blocks
# checks (0.14 ns of slack at fast, with no hold buffer on those paths). The budgets here
# keep hold buffers out of this block, where one would leak in power-down as much as a
# flop and could stand between a switched net and its isolation AND.
set sequencer_outputs [get_ports {gated_*}]
set code_inputs [get_ports {gated_load gated_seg[*] gated_fsel[3]}]
set_input_delay -clock clk -max 5 $sequencer_outputs
set_input_delay -clock clk -min 0.35 $sequencer_outputs
set_input_delay -clock clk -min 1.0 $code_inputs

# ANALOG CONTROLS
# Strobes and selects must be in place within 8 ns of the edge, so that a
# comparator still decides well before the next one.
set analog_controls [get_ports {sample ladder_en strobe_c1 strobe_c5 strobe_f seg[*] fsel[*]}]
set_output_delay -clock clk -max [expr {$period - 8}] $analog_controls
# The analog blocks capture nothing on the edge, so these outputs have no hold bound.
set_false_path -hold -to $analog_controls

# HEADER GATE
# sleep follows pd and rst_n without a clock, and the rail has a whole cycle to come
# up before awake rises, so the path to it is not timed.
set_false_path -to [get_ports sleep]

# SEQUENCER RESET
set_output_delay -clock clk -max 5 [get_ports awake]
set_output_delay -clock clk -min 0 [get_ports awake]

# LOOP REGISTERS
set_output_delay -clock clk -max 20 [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {code[*] valid}]
