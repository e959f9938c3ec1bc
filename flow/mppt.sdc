# Search logic constraints
current_design mppt

# clock from the patch, 60 kHz
set period 16666.7
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# inputs from the sensor path and the test pins, outputs into the level shifters
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_load 0.005 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# RUN clears the reset synchroniser at any time, and its release is retimed there.
set_false_path -from [get_ports run]

# derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
