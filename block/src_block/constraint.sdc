current_design src_block

set clock_period 10.0
set io_fraction 0.2

create_clock -name core_clock -period $clock_period [get_ports clk]

set inputs [all_inputs -no_clocks]
set_input_delay [expr {$clock_period * $io_fraction}] -clock core_clock $inputs
set_output_delay [expr {$clock_period * $io_fraction}] -clock core_clock [all_outputs]
