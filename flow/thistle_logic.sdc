# thistle_logic timing constraints
current_design thistle_logic

# Clocks
# clk_div is timed at 3.0 ns: the VCO divided by two reaches 253 MHz at the fast corner with VCTL at the
# analog rail, and 333 MHz leaves about 30% margin over that.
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
# rst_n, tm_en, tm_hi and pre_done land on two-flop synchronisers, and fastlock on a flop that holds
# it while EN is high.
# OpenSTA times no path from an input without a delay, so they get one on clk_ref, and the exceptions
# then replace that timing: a bound of one clk_div period to the first stage, and no hold or removal
# check.
set asynchronous [get_ports {rst_n tm_en tm_hi fastlock pre_done}]
set_input_delay -clock clk_ref 0.0 $asynchronous
set_max_delay 3.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Gate paths to pre, open and arm
# rst_n, tm_en and fastlock reach pre, pre_done and fastlock reach open, and rst_n and pre_done reach
# arm, through gates alone. OpenSTA takes the output delay off a max_delay too, so these paths get
# 8.0 ns more, which leaves the gates the same 3.0 ns.
set_max_delay 11.0 -ignore_clock_latency -from $asynchronous -to [get_ports {pre open arm}]

# Clock domain crossings
# The clocks are asynchronous and meet only in two-flop synchronisers and in the count, which is read
# once frozen. We bound each crossing to one clk_div period without latency instead of cutting it, and
# check no hold across.
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
