# WIDENING
# A pin with no free track crossing, or an x cycle that the reach of the
# box solve cannot open, gets a site inserted at the place it names, and
# the pins and margins are solved again. Everything at or right of the
# insertion line moves one site right and pieces across it stretch. No
# line cuts a gate, a cut, a landing or a bridge, so W, L and the cut sizes
# never change, and a whole site keeps every later landing on its track.

namespace eval retarget {
    variable most_added_sites 3
    variable pin_trials 40      ;# insertion lines tried for one pin
}

proc retarget::fit {cell choices_name} {
    upvar 1 $choices_name choices
    variable most_added_sites
    set site [template_steps [limits::template target] site_width]
    set saved [array get choices]
    set added {}
    while 1 {
        array unset choices
        array set choices $saved
        set failed [catch {
            set placed [place_pins $cell]
            margins $placed choices
        } result options]
        if {!$failed} {
            dict set result added_sites $added
            return $result
        }

        set code [dict get $options -errorcode]
        switch -- [lrange $code 0 1] {
            {RETARGET PIN} {
                lassign $code - - pin anchor
                set line [pin_line $cell $pin $anchor]
                set reason "pin $pin"
            }
            {RETARGET CYCLE} {
                lassign $code - - axis span labels
                if {$axis ne "x"} {
                    return -options $options $result
                }
                set line [cycle_line $cell $span]
                if {$line eq ""} {
                    error "$result; no site can be inserted across it"
                }
                set reason "x cycle through [join $labels {, }]"
            }
            default {
                return -options $options $result
            }
        }
        if {$line eq ""} {
            error "$result; no site can be inserted beside it"
        }
        if {[llength $added] >= $most_added_sites} {
            error "$result, with $most_added_sites sites added already, the most for one cell"
        }
        lappend added [list [expr {$line / $site + 1}] [format %.3f [expr {$line * 0.005}]] $reason]
        set cell [insert_site $cell $line]
    }
}

# Whether a site may go in at x: no object of fixed width lies across it.
# The pins step places every landing afresh, so the label boxes stay.
proc retarget::line_ok {cell x} {
    if {$x <= 0 || $x >= [dict get $cell width]} {
        return 0
    }
    foreach object [dict get $cell objects] {
        if {[dict get $object role] in {gate cut landing bridge}} {
            lassign [dict get $object box] x1 - x2
            if {$x1 < $x && $x <= $x2} {
                return 0
            }
        }
    }
    return 1
}

proc retarget::insert_site {cell x} {
    set site [template_steps [limits::template target] site_width]
    set objects {}
    foreach object [dict get $cell objects] {
        lassign [dict get $object box] x1 y1 x2 y2
        if {$x1 >= $x} {
            incr x1 $site
        }
        if {$x2 >= $x} {
            incr x2 $site
        }
        dict set object box [list $x1 $y1 $x2 $y2]
        lappend objects $object
    }
    dict set cell objects $objects
    dict incr cell width $site
    return $cell
}

# Lines at and just past every object edge within a site of a span,
# nearest to its middle first.
proc retarget::candidate_lines {cell low high} {
    set site [template_steps [limits::template target] site_width]
    set middle [expr {($low + $high) / 2.0}]
    set lines [list [expr {int($middle)}]]
    foreach object [dict get $cell objects] {
        lassign [dict get $object box] x1 - x2
        foreach edge [list $x1 $x2] {
            if {$edge >= $low - $site && $edge <= $high + $site} {
                lappend lines $edge [expr {$edge + 1}]
            }
        }
    }
    set ranked {}
    foreach line [lsort -integer -unique $lines] {
        if {[line_ok $cell $line]} {
            lappend ranked [list $line [expr {abs($line - $middle)}]]
        }
    }
    set ordered {}
    foreach entry [lsort -real -index 1 [lsort -integer -index 0 $ranked]] {
        lappend ordered [lindex $entry 0]
    }
    return $ordered
}

# The nearest line that lets the pin land, or the nearest line at all when
# none does alone.
proc retarget::pin_line {cell pin anchor} {
    variable pin_trials
    lassign [dict get [lindex [dict get $cell objects] $anchor] box] x1 - x2
    set lines [lrange [candidate_lines $cell $x1 $x2] 0 [expr {$pin_trials - 1}]]
    foreach line $lines {
        if {![catch {place_pins [insert_site $cell $line]} - options]} {
            return $line
        }
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] eq {RETARGET PIN} && [lindex $code 2] ne $pin} {
            return $line
        }
    }
    return [lindex $lines 0]
}

# A cycle that passes through the origin holds edges placed at their
# positions; a site between its lowest and highest node opens it. One that
# does not is a matter of sizes alone, and no width breaks it.
proc retarget::cycle_line {cell span} {
    lassign $span origin low high members
    if {!$origin || $high <= $low} {
        return ""
    }
    set objects [dict get $cell objects]
    set across {}
    set inside {}
    foreach line [candidate_lines $cell $low $high] {
        if {$line <= $low || $line > $high} {
            continue
        }
        # A line through a member would only stretch it, and the cycle
        # comes back one site further on, so a gap between members is
        # taken first.
        set cuts 0
        foreach index $members {
            if {$index >= [llength $objects]} {
                continue    ;# a landing or bridge, which the pins step places again
            }
            lassign [dict get [lindex $objects $index] box] x1 - x2
            if {$x1 < $line && $line <= $x2} {
                set cuts 1
                break
            }
        }
        lappend [expr {$cuts ? "inside" : "across"}] $line
    }
    return [lindex [concat $across $inside] 0]
}

# Whether the cycle passes the origin, the least and greatest position of
# its other nodes along the axis of the solve, and the objects they belong to.
proc retarget::cycle_span {cell axis nodes} {
    lassign [axis_fields $axis] lo hi
    set objects [dict get $cell objects]
    set right [expr {2 * [llength $objects] + 1}]
    set origin 0
    set positions {}
    set members {}
    foreach node $nodes {
        if {$node == 0} {
            set origin 1
        } elseif {$node == $right} {
            lappend positions [dict get $cell [expr {$axis eq "x" ? "width" : "height"}]]
        } else {
            set index [expr {($node - 1) / 2}]
            set box [dict get [lindex $objects $index] box]
            lappend positions [lindex $box [expr {$node % 2 ? $lo : $hi}]]
            lappend members $index
        }
    }
    if {![llength $positions]} {
        return [list $origin 0 0 {}]
    }
    return [list $origin [tcl::mathfunc::min {*}$positions] [tcl::mathfunc::max {*}$positions] [lsort -integer -unique $members]]
}
