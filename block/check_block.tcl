# Usage: openroad -exit -no_init block/check_block.tcl with ODB, REPORT and
# REQUIRED (row cells that must be placed) in the environment.
source [file join [file dirname [file normalize [info script]]] cells_used.tcl]

foreach name {ODB REPORT REQUIRED} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "check_block: $name is not set"
        exit 1
    }
}
if {![file readable $::env(ODB)]} {
    puts stderr "check_block: $::env(ODB) cannot be read"
    exit 1
}
read_db $::env(ODB)
set block [ord::get_db_block]

# INSTANCES PER MASTER
set counts {}
set placed {}
foreach instance [$block getInsts] {
    set master [[$instance getMaster] getName]
    dict incr counts $master
    set box [$instance getBBox]
    dict lappend placed [$box yMin] [list [$box xMin] [$box xMax] $master]
}

# ROWS, SORTED BY X
set rows {}
foreach y [lsort -integer [dict keys $placed]] {
    lappend rows [lsort -integer -index 0 [dict get $placed $y]]
}

set absent [cells_used::missing $::env(REQUIRED) $counts]
lassign [cells_used::abutting $rows rrsrc sky130_fd_sc_hd__*] beside_kit rrsrc_total
lassign [cells_used::abutting $rows rrsrc sky130_fd_sc_hd__* {__(tap|fill|decap)}] beside_logic
set area [$block getCoreArea]
set core_area [expr {[$area dx] / 1000.0 * [$area dy] / 1000.0}]

set channel [open $::env(REPORT) w]
puts $channel "# Written by block/check_block.tcl from [file tail $::env(ODB)]."
puts $channel "instances [llength [$block getInsts]]"
puts $channel "core_area_um2 [format %.1f $core_area]"
foreach master [lsort [dict keys $counts]] {
    puts $channel "master $master [dict get $counts $master]"
}
puts $channel "rrsrc_instances $rrsrc_total"
puts $channel "rrsrc_beside_kit_cell $beside_kit"
puts $channel "rrsrc_beside_kit_logic_cell $beside_logic"
close $channel

if {[llength $absent]} {
    puts stderr "check_block: the routed block does not use [join $absent {, }]"
    exit 1
}
puts "check_block: every required cell is placed; $beside_kit of $rrsrc_total rrsrc cells abut a kit cell"
