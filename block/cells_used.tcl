# Instance counts of a routed block against the row cells it must use.

namespace eval cells_used {}

# counts: master and count pairs. Every required master needs at least one.
proc cells_used::missing {required counts} {
    if {[llength $counts] % 2} {
        error "instance counts are garbled: an odd number of words"
    }
    foreach {master count} $counts {
        if {![string is integer -strict $count] || $count < 0} {
            error "instance count of $master is garbled: '$count'"
        }
    }
    if {![llength $required]} {
        error "no required cells given"
    }
    set absent {}
    foreach master $required {
        if {![dict exists $counts $master] || [dict get $counts $master] < 1} {
            lappend absent $master
        }
    }
    return $absent
}

# rows: list of rows, each a list of {x1 x2 master} sorted by x. A cell of
# the library abuts a kit cell when an edge is shared with one whose master
# matches kit and not the exclude pattern. Library cells matching skip are
# not counted at all.
proc cells_used::abutting {rows library kit {exclude {^$}} {skip {^$}}} {
    set touching 0
    set total 0
    foreach row $rows {
        set count [llength $row]
        for {set index 0} {$index < $count} {incr index} {
            lassign [lindex $row $index] x1 x2 master
            if {![string match ${library}__* $master] || [regexp $skip $master]} {
                continue
            }
            incr total
            set beside 0
            foreach other [list [expr {$index - 1}] [expr {$index + 1}]] {
                if {$other < 0 || $other >= $count} {
                    continue
                }
                lassign [lindex $row $other] ox1 ox2 omaster
                if {($ox2 == $x1 || $ox1 == $x2) && [string match $kit $omaster] && ![regexp $exclude $omaster]} {
                    set beside 1
                }
            }
            incr touching $beside
        }
    }
    return [list $touching $total]
}
