# the clock tree is hand-instantiated: floorplan and placement may place it, not change it
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
