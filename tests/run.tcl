# Usage: tclsh tests/run.tcl FOLDER COUNTS
package require tcltest
namespace import ::tcltest::*
configure -verbose {e} -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv folder counts
source [file join $root magic limits.tcl]
source [file join $root tech rules.tcl]
foreach file {corners cells logic measure} {
    source [file join $root char $file.tcl]
}

proc read_case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Boxes of one role and layer among a retargeter cell's objects.
proc boxes_of {cell role layer} {
    set boxes {}
    foreach object [dict get $cell objects] {
        if {[dict get $object role] eq $role && [dict get $object layer] eq $layer} {
            lappend boxes [dict get $object box]
        }
    }
    return $boxes
}

set files [lsort [glob -nocomplain [file join $root $folder *.test]]]
if {![llength $files]} {
    puts "no tests in $folder"
    exit 1
}
foreach file $files {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
if {$counts ne ""} {
    file mkdir [file dirname $counts]
    set channel [open $counts w]
    puts $channel "$passed $failed"
    close $channel
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
