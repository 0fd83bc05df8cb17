# Sequencer constraints

# clock at 100 MHz
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive the inputs and load the outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [get_ports pd]
set_load 0.010 [get_ports ready]
set_load 0.010 [get_ports swap]

# budget the ports against the clock
set_input_delay -clock clk -max 2.0 [get_ports {wake mode}]
set_input_delay -clock clk -min 0.1 [get_ports {wake mode}]
set_output_delay -clock clk -max 2.0 [get_ports {pd ready swap}]
set_output_delay -clock clk -min 0.0 [get_ports {pd ready swap}]

# Bound rst_n to one period and drop its hold check, because it is
# asynchronous and only reaches the reset synchroniser.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
