current_design sequencer

# CLOCK
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TESTER INPUTS
# start, strobe, hit and rst_n are asynchronous to the clock and each enters through its
# own two-flop synchroniser, so no path from them is timed.
set_false_path -from [get_ports {rst_n start strobe hit}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {strobe_count[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n start strobe hit strobe_count[*]}]

# OUTPUTS
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
