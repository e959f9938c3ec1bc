# Search logic constraints
current_design mppt

# clock from the patch, 60 kHz
set period 16666.7
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# outputs into the level shifters, clocked
set_load 0.005 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# inputs from the comparator, the start-up detector and the test pins
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_input_delay -clock clk 0 $inputs

# Every input other than the clock is asynchronous to it. CMP, OV, TEST, TSENSE and MSEL each enter
# a two-flop synchroniser, and RUN clears the reset synchroniser and forces the outputs. Their
# delay is bounded instead of being timed against the clock, and the hold check is dropped,
# because it means nothing on an asynchronous input.
set_max_delay -ignore_clock_latency 10 -from $inputs
set_false_path -hold -from $inputs

# derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
