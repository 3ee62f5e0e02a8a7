# Usage: openroad -exit -no_init block/counter_cmp/sta.tcl with ODB, LIB,
# SDC, RULES and REPORT in the environment.
foreach name {ODB LIB SDC RULES REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta: $name is not set"
        exit 1
    }
    if {$name ne "REPORT" && ![file readable $::env($name)]} {
        puts stderr "sta: $::env($name) cannot be read"
        exit 1
    }
}

read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)

# PARASITICS FROM THE ROUTED WIRES
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RULES)

set channel [open $::env(REPORT) w]
puts $channel "# Written by block/counter_cmp/sta.tcl from [file tail $::env(ODB)] with [file tail $::env(LIB)]."
puts $channel "worst_setup_slack_ns [format %.1f [worst_slack -max]]"
puts $channel "worst_hold_slack_ns [format %.1f [worst_slack -min]]"

# CLOCK TO COUNT
# The rising clock to a rising count[0], from the port, for the comparison
# with the extracted block in ngspice. No path of a falling count is timed,
# because OpenSTA cuts the arc of the slave's falling output.
set path [lindex [find_timing_paths -rise_from [get_ports clk] -rise_to [get_ports {count[0]}]] 0]
if {$path eq ""} {
    puts stderr "sta: no path from a rising clk to a rising count\[0\]"
    exit 1
}
set points [get_property $path points]
set delay [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
puts $channel "clock_to_count0_rise_ns [format %.1f $delay]"
puts $channel "clock_to_count_fall_paths [llength [find_timing_paths -rise_from [get_ports clk] -fall_to [get_ports {count[*]}]]]"

# ARCS THAT OPENSTA CUT TO BREAK LOOPS
# Instance names end in the bit, so the arcs are counted per gate kind.
set disabled [file rootname $::env(REPORT)].disabled
report_disabled_edges > $disabled
set loops {}
foreach line [split [read [set file [open $disabled]]] \n] {
    if {[regexp {^(\S+?)(_\d+)?\s+(\S+)\s+(\S+)\s+(.*\mloop\M.*)$} $line -> gate bit from to why]} {
        dict incr loops "$gate $from $to"
    }
}
close $file
if {![dict size $loops]} {
    puts stderr "sta: report_disabled_edges lists no loop arc"
    exit 1
}
dict for {arc count} $loops {
    puts $channel "loop_arc $arc $count"
}
close $channel

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} \
    > [file rootname $::env(REPORT)].paths
report_checks -path_delay max -to [get_pins {master_set_*/A master_reset_*/A}] >> [file rootname $::env(REPORT)].paths
report_checks -path_delay max -to [get_ports {count[*]}] >> [file rootname $::env(REPORT)].paths
report_checks -path_delay max -to [get_ports match] >> [file rootname $::env(REPORT)].paths
report_check_types -max_slew -max_capacitance -violators >> [file rootname $::env(REPORT)].paths
