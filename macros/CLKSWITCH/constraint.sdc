# CLKSWITCH: two unrelated clocks; S is asynchronous (synchronised inside)
current_design CLKSWITCH
create_clock -name I0 -period 2.0 [get_ports I0]
create_clock -name I1 -period 3.236068 [get_ports I1]
set_clock_groups -asynchronous -group I0 -group I1
set_input_delay 0 -clock I0 [get_ports S]
set_false_path -from [get_ports S]
set_load 0.010 [get_ports Z]
