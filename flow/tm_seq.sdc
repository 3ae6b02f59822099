# tm_seq timing constraints
current_design tm_seq

# Clocks
# clk_div is timed at 3.0 ns, the VCO's highest divided rate (253 MHz at the fast corner) with 30% margin.
create_clock -name clk_div -period 3.0 [get_ports clk_div]
create_clock -name clk_ref -period 32.0 [get_ports clk_ref]

# Derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Outputs
# The tester and the VCTL gate take these as levels, so a quarter of the reference period is ample.
set_output_delay -clock clk_ref -max 8.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# Asynchronous inputs
# rst_n, tm_en and tm_hi reach only two-flop synchronisers. The input delay on clk_ref just gives
# them an arrival, and the exceptions replace its timing: no hold or removal check, and a bound of
# one clk_div period to the first stage.
set asynchronous [get_ports {rst_n tm_en tm_hi}]
set_input_delay -clock clk_ref 0.0 $asynchronous
set_max_delay 3.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Clock domain crossings
# The two clocks are asynchronous and meet only in two-flop synchronisers and the frozen count.
# Hold is not checked across them, and each crossing is held to one clk_div period without latency.
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
