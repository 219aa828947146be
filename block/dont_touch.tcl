# the clock tree is hand-instantiated: the flow may place and route it, not change it
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
