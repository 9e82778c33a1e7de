# hansamp_ctrl constraints

source /opt/signoff/sdc.tcl

# clocks
create_clock -name clk -period 4.0 [get_ports clk]

# The comparator output trig has no phase relation to clk. It clocks only
# the catch flop, so it gets a clock of its own, and the two crossings
# between trig and clk are bounded below instead of timed as synchronous.
create_clock -name trig -period 4.0 [get_ports trig]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# register-fed inputs and registered outputs, against the mean clock arrival
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 [get_ports {arm delay_steps[*]}]
set_input_delay {*}$outside -min 0.1 [get_ports {arm delay_steps[*]}]
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Crossing from trig to clk: caught must reach trig_sync within one clk
# period so that run falls on the next edge. trig can rise at any time, so
# hold against clk means nothing.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks trig] -to [get_clocks clk]
set_false_path -hold -from [get_clocks trig] -to [get_clocks clk]

# Crossing from clk to trig: catch_open clears the catch flop asynchronously.
# Its release only opens the window for the next trig edge, so it is
# bounded to one clk period and has no removal check.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks trig]
set_false_path -hold -from [get_clocks clk] -to [get_clocks trig]

# The asynchronous inputs get a nominal clk input delay, so that every
# endpoint is constrained, and the exceptions below replace its checks.
set_input_delay 0.0 -clock clk [get_ports {rclk q[*] rst_n}]

# rclk and q are asynchronous and each enters a two-flop synchroniser. The
# bound keeps the first stage near its port, and hold has no meaning there.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {rclk q[*]}]
set_false_path -hold -from [get_ports {rclk q[*]}]

# rst_n is asynchronous. arm is low while it is released, and then every
# register outside the synchronisers already holds its next state, so a
# release close to a clk edge cannot split the state. The release is
# bounded, and removal is not checked.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
