current_design band_search

# clocks
create_clock -name fdiv -period 1.25 [get_ports fdiv]
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {rst_n en}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs
set_input_delay -clock clk_ref -max 2.0 $inputs
set_input_delay -clock clk_ref -min 0.1 $inputs
set_output_delay -clock clk_ref -max 2.0 $outputs
set_output_delay -clock clk_ref -min 0.0 $outputs

# band_force and band_in are asynchronous configuration. band_force enters the
# reset synchroniser, and band_in is taken at any clk_ref edge while forced. both
# are timed from a clk_ref edge with no external delay, which bounds them to the
# one period of band_in latency stated in the logic, and get no hold check.
set configuration [get_ports {band_force band_in*}]
set_input_delay -clock clk_ref 0.0 $configuration
set_false_path -hold -from $configuration

# crossings into fdiv
# window enters through the two-flop synchroniser, and reset_n is released while
# window is low. both are bounded to one fdiv period and get no hold check.
set_max_delay 1.25 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fdiv]

# the counts reach clk_ref without a synchroniser, because they stop two fdiv
# periods after the window closes and are read one clk_ref period after it.
# only their data path is bounded, within 10 ns less two periods of the slowest
# search fdiv (2.8 ns).
set counts [get_cells {rise_counter/low* rise_counter/high* fall_counter/low* fall_counter/high*}]
set_max_delay 4.0 -ignore_clock_latency -from $counts -to [get_clocks clk_ref]
set_false_path -hold -from $counts -to [get_clocks clk_ref]
