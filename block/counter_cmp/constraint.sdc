current_design counter_cmp

# The latches are cross-coupled gates with no clock pin, so the clock is
# virtual and clk is timed as a data input (design review R16).
set clock_period 500000.0
set io_fraction 0.2

create_clock -name core_clock -period $clock_period

set_input_delay [expr {$clock_period * $io_fraction}] -clock core_clock [all_inputs]
set_output_delay [expr {$clock_period * $io_fraction}] -clock core_clock [all_outputs]

# Ramps of 1% of the period (0.6% from 20 to 80%) and 5 fF loads, as the
# extracted block's ngspice bench drives and loads the ports.
set_input_transition [expr {$clock_period * 0.006}] [all_inputs]
set_load 0.005 [all_outputs]

# TWO-PHASE LATCHES
# The slave takes the master's outputs only while the master is closed, so
# no path runs from the next-state logic through both latches in one phase.
set_false_path -through [get_pins {slave_set_*/A slave_reset_*/A}]

# NEXT STATE
# The next state must reach the master's inputs within a period of the edge
# that opened the slave. OpenSTA warns that these pins are not endpoints
# (STA-1551) and times them as path delay endpoints all the same.
set_max_delay $clock_period -from [get_ports clk] -to [get_pins {master_set_*/A master_reset_*/A}]
