current_design varlin_logic

# CLOCK
# clk reaches every flop of both blocks through the clock stop, so the paths between
# the blocks are timed from one clock with both trees propagated.
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_propagated_clock [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [get_ports {code[*] valid}]
set_load 0.02 [get_ports {sleep sample ladder_en strobe_c1 strobe_c5 strobe_f}]
set_load 0.05 [get_ports {seg[*] fsel[*]}]

# ASYNCHRONOUS INPUTS
# pd stops the clock and clears every register at once, and its release passes the
# two-flop synchronizer, so no path from it is timed.
set_false_path -from [get_ports pd]
set_input_delay -clock clk -max 12.5 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# COMPARATOR OUTPUTS
set_input_delay -clock clk -max 15 [get_ports {c1 c5 f1 f2 f3}]
set_input_delay -clock clk -min 1 [get_ports {c1 c5 f1 f2 f3}]

# ANALOG CONTROLS
# Strobes and selects must be in place within 8 ns of the edge that launches them.
# strobe_c1 rises on the falling edge, half a period before the rising edge that
# STA captures it with, so its budget is half a period shorter.
set analog_controls [get_ports {sample ladder_en strobe_c1 strobe_c5 strobe_f seg[*] fsel[*]}]
set_output_delay -clock clk -max [expr {$period - 8}] $analog_controls
set_output_delay -clock clk -max [expr {$period / 2 - 8}] [get_ports strobe_c1]
set_false_path -hold -to $analog_controls
set_false_path -to [get_ports sleep]

# LOOP REGISTERS
set_output_delay -clock clk -max 20 [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {code[*] valid}]
