# CLOCK NET AS GIVEN
set_cts_config -skip_nets [get_nets clk]
