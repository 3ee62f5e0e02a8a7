# KEEP THE GIVEN NETLIST
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
