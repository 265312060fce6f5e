create_clock -name clk -period 1000 [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# cmp is sampled on the clock, so it is timed as a data input that may change right at the edge
set_input_delay -clock clk -max 500 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# en is synchronised and pd releases the flops while each holds its reset value at D,
# so both are asynchronous. They keep a bound and lose their hold checks.
set_input_delay -clock clk 0 [get_ports {en pd}]
set_max_delay 100 -ignore_clock_latency -from [get_ports en] -to [all_registers -data_pins]
set_max_delay 100 -ignore_clock_latency -from [get_ports pd] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports {en pd}]

# ab changes only while pd holds every flop in reset, so none of its paths is timed
set_input_delay -clock clk 0 [get_ports ab]
set_false_path -from [get_ports ab]

# en masks rdy through gates alone, and the output delay counts against this bound
set_max_delay 300 -from [get_ports en] -to [get_ports rdy]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
