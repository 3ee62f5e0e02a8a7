package require tcltest
namespace import ::tcltest::*
configure -verbose {e} -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic limits.tcl]
source [file join $root tech rules.tcl]

foreach file [lsort [glob [file join $root tests *.test]]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
