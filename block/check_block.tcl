# Usage: openroad -exit -no_init block/check_block.tcl with ODB, REPORT,
# LIBRARY (rrsrc or rr12t), REQUIRED (row cells that must be placed) and
# NETLIST (the netlist the flow was given) in the environment. MASTERS, when
# set, is the one glob pattern that every master must match.
set folder [file dirname [file normalize [info script]]]
source [file join $folder cells_used.tcl]
source [file join $folder netlist.tcl]

foreach name {ODB REPORT LIBRARY REQUIRED NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "check_block: $name is not set"
        exit 1
    }
}
set library $::env(LIBRARY)
if {$library ni {rrsrc rr12t}} {
    puts stderr "check_block: LIBRARY is '$library', not rrsrc or rr12t"
    exit 1
}

# Row cells that the flow places without a signal pin
set physical [list ${library}__tap_1 ${library}__fill_1 sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__fill_* sky130_fd_sc_hd__decap_*]
if {![file readable $::env(ODB)]} {
    puts stderr "check_block: $::env(ODB) cannot be read"
    exit 1
}
if {[catch {netlist::read $::env(NETLIST)} given]} {
    puts stderr "check_block: $given"
    exit 1
}
read_db $::env(ODB)
set block [ord::get_db_block]

# FINAL NETLIST
# Names are read without escapes, as the Verilog reader gives them.
proc plain {name} {
    return [string map {\\ {}} $name]
}

set ports {}
foreach bterm [$block getBTerms] {
    if {[$bterm getSigType] in {POWER GROUND}} {
        continue
    }
    dict set ports [plain [$bterm getName]] [list [string tolower [$bterm getIoType]] [plain [[$bterm getNet] getName]]]
}
set instances {}
set supplies {}
foreach instance [$block getInsts] {
    set pins {}
    foreach iterm [$instance getITerms] {
        set mterm [$iterm getMTerm]
        set net [$iterm getNet]
        set use [$mterm getSigType]
        if {$use in {POWER GROUND}} {
            set record [list [plain [$instance getName]] [$mterm getName] $use]
            if {$net eq "NULL"} {
                lappend supplies [concat $record {{} {}}]
            } else {
                lappend supplies [concat $record [list [$net getName] [$net getSigType]]]
            }
        } elseif {$net ne "NULL"} {
            dict set pins [$mterm getName] [plain [$net getName]]
        }
    }
    dict set instances [plain [$instance getName]] [dict create master [[$instance getMaster] getName] pins $pins]
}
set comparison [netlist::compare $given [dict create name [$block getName] ports $ports instances $instances] $physical]
set differences [concat [netlist::differences $comparison] [netlist::supply_faults $supplies]]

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
set foreign {}
if {[info exists ::env(MASTERS)] && $::env(MASTERS) ne ""} {
    foreach master [lsort [dict keys $counts]] {
        if {![string match $::env(MASTERS) $master]} {
            lappend foreign "$master ([dict get $counts $master])"
        }
    }
}
lassign [cells_used::abutting $rows $library sky130_fd_sc_hd__*] beside_kit library_total
lassign [cells_used::abutting $rows $library sky130_fd_sc_hd__* {__(tap|fill|decap)}] beside_logic
lassign [cells_used::abutting $rows $library sky130_fd_sc_hd__* {^$} {__(tap|fill)_}] logic_beside_kit library_logic
set area [$block getCoreArea]
set core_area [expr {[$area dx] / 1000.0 * [$area dy] / 1000.0}]

set channel [open $::env(REPORT) w]
puts $channel "# Written by block/check_block.tcl from [file tail $::env(ODB)]."
puts $channel "instances [llength [$block getInsts]]"
puts $channel "core_area_um2 [format %.1f $core_area]"
foreach master [lsort [dict keys $counts]] {
    puts $channel "master $master [dict get $counts $master]"
}
puts $channel "${library}_instances $library_total"
puts $channel "${library}_beside_kit_cell $beside_kit"
puts $channel "${library}_beside_kit_logic_cell $beside_logic"
puts $channel "${library}_logic_instances $library_logic"
puts $channel "${library}_logic_beside_kit_cell $logic_beside_kit"
puts $channel "masters_outside [llength $foreign]"
puts $channel "given_instances [dict size [dict get $given instances]]"
dict for {master count} [dict get $comparison physical] {
    puts $channel "physical_only $master $count"
}
puts $channel "renamed_nets [dict get $comparison renamed]"
puts $channel "netlist_differences [llength $differences]"
foreach line $differences {
    puts $channel "difference $line"
}
close $channel

set failed 0
if {[llength $absent]} {
    puts stderr "check_block: the routed block does not use [join $absent {, }]"
    set failed 1
}
if {[llength $foreign]} {
    puts stderr "check_block: masters outside $::env(MASTERS): [join $foreign {, }]"
    set failed 1
}
foreach line $differences {
    puts stderr "check_block: $line"
}
if {[llength $differences]} {
    puts stderr "check_block: the final block does not match [file tail $::env(NETLIST)]"
    set failed 1
}
if {$failed} {
    exit 1
}
puts "check_block: every required cell is placed and the final block matches [file tail $::env(NETLIST)];\
    $beside_kit of $library_total $library cells abut a kit cell"
