current_design counter_cmp

# The latches are cross-coupled gates with no clock pin, so the clock is
# virtual and clk is timed as a data input (design review R16).
set clock_period 250000.0
set io_fraction 0.2

create_clock -name core_clock -period $clock_period

set_input_delay [expr {$clock_period * $io_fraction}] -clock core_clock [all_inputs]
set_output_delay [expr {$clock_period * $io_fraction}] -clock core_clock [all_outputs]

# TWO-PHASE LATCHES
# The slave takes the master's outputs only while the master is closed, so
# no path runs from the next-state logic through both latches in one phase.
set_false_path -through [get_pins {slave_set_*/A slave_reset_*/A}]
