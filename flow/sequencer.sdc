# Sequencer constraints

source /opt/signoff/sdc.tcl

set period 62.5
set port_budget 12.5

# Define the 16 MHz clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the clocked ports from the mean clock arrival at the registers. The
# phase bits (b45, b90 and b180) feed the bias drivers, which are not clocked,
# so they get no delay.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $port_budget [get_ports {word[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {word[*]}]
set_output_delay {*}$outside -max $port_budget [get_ports ready]
set_output_delay {*}$outside -min 0.0 [get_ports ready]

# en is the asynchronous clear of the synchroniser and can rise at any time
# relative to clk. Its path to the two synchroniser registers keeps a bound,
# and its hold check is left out because an unclocked input has none.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
