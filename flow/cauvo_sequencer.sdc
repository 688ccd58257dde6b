# Cauvo sequencer constraints

current_design cauvo_sequencer

# Always-on clock
set period 30517.578
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.2 [get_ports sleep]
set_load 0.05 [get_ports preset]
set_load 0.02 [get_ports ready]
set_max_transition 1.5 [current_design]

# Ports
set_input_delay 0 -clock clk [get_ports {pd rst_n}]
set_output_delay -max [expr 0.2 * $period] -clock clk [get_ports {preset ready}]
set_output_delay -min 0 -clock clk [get_ports {preset ready sleep}]
set_output_delay -max 0 -clock clk [get_ports sleep]

# pd and rst_n are asynchronous to clk, and the synchroniser absorbs their release.
# Bound them to 10 ns instead of the clock period, and drop their hold checks.
set_max_delay 10 -ignore_clock_latency -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]
