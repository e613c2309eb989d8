# Strix logic constraints

current_design strix_logic

# clock, 1.024 MHz
create_clock -name clk -period 976.5625 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# The latched bit settles within 30 ns of the rising edge and is sampled on the falling one.
set_input_delay -clock clk -max 30.0 [get_ports q]
set_input_delay -clock clk -min 0.5 [get_ports q]

# rst_n is asynchronous to clk. Its release is synchronised in the logic, so keep a bound on it and drop its hold check.
set_max_delay 20.0 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]

# outputs leave for the outside and the integrators' reset switches within a tenth of a period
set_output_delay -clock clk -max 100.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
