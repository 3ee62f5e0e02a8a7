# CONSTRAINT GRAPH
# An edge {from to weight label} means value(to) >= value(from) + weight.
# Node 0 is the origin, held at 0.

# Longest paths from the origin, Bellman-Ford with at most one round per
# node. A change in the last round means a positive cycle, which is refused
# with the labels of the edges on it; the error code holds its nodes too.
proc retarget::longest {count edges {what ""}} {
    for {set n 0} {$n < $count} {incr n} {
        set value($n) ""
        set before($n) -1
    }
    set value(0) 0
    for {set round 0} {$round <= $count} {incr round} {
        set changed -1
        set index 0
        foreach edge $edges {
            lassign $edge from to weight
            if {$value($from) ne ""} {
                set candidate [expr {$value($from) + $weight}]
                if {$value($to) eq "" || $candidate > $value($to)} {
                    set value($to) $candidate
                    set before($to) $index
                    set changed $to
                }
            }
            incr index
        }
        if {$changed < 0} {
            set values {}
            set path {}
            for {set n 0} {$n < $count} {incr n} {
                lappend values $value($n)
                lappend path $before($n)
            }
            return [list $values $path]
        }
    }

    # Walk back into the cycle, then round it once.
    set node $changed
    for {set i 0} {$i < $count} {incr i} {
        set node [lindex $edges $before($node) 0]
    }
    set start $node
    set labels {}
    set nodes {}
    while 1 {
        set edge [lindex $edges $before($node)]
        lappend labels [lindex $edge 3]
        set node [lindex $edge 0]
        lappend nodes $node
        if {$node == $start} {
            break
        }
    }
    set labels [lsort -unique $labels]
    return -code error -errorcode [list RETARGET CYCLE $nodes $labels] \
        "positive cycle in the $what constraints, through [join $labels {, }]"
}

# The largest value each node can take with the origin at 0 and the given
# nodes held at the given values.
proc retarget::upper {count edges held} {
    for {set n 0} {$n < $count} {incr n} {
        set bound($n) ""
    }
    set bound(0) 0
    dict for {node value} $held {
        set bound($node) $value
    }
    for {set round 0} {$round <= $count} {incr round} {
        set changed 0
        foreach edge $edges {
            lassign $edge from to weight
            if {$bound($to) ne ""} {
                set candidate [expr {$bound($to) - $weight}]
                if {$bound($from) eq "" || $candidate < $bound($from)} {
                    set bound($from) $candidate
                    set changed 1
                }
            }
        }
        if {!$changed} {
            break
        }
    }
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values $bound($n)
    }
    return $values
}
