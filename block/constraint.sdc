# clock_bank: two source clocks, muxed; everything else is timed against them
current_design clock_bank
create_clock -name clk_a -period 4.0 [get_ports clk_a]
create_clock -name clk_b -period 5.0 [get_ports clk_b]
set_clock_groups -logically_exclusive -group clk_a -group clk_b
set_input_delay 0.5 -clock clk_a [get_ports {en* d* rn clk_sel gsel}]
set_output_delay 0.5 -clock clk_a [all_outputs]
