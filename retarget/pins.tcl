# PINS
# Each signal pin gets a landing centred on a track crossing, chosen after
# the first x solve and held fixed through every later solve, which keeps
# the relaxed spacing to it. Landings chosen before that solve blocked the
# growth that licon.11 and licon.5a force along a row. The first choice lies
# inside the pin's own li1, the next overlaps it, and the last is joined to
# it by a straight li1 bridge. Every choice keeps the relaxed li.3 spacing
# to the li1 of other nets.
proc retarget::place_pins {cell} {
    set target [limits::template target]
    set half [expr {[template_steps $target pin_landing] / 2}]
    set spacing [um_steps [dict get [rules::row li.3] relaxed]]
    set width [dict get $cell width]
    set height [dict get $cell height]

    set li {}
    set li_ids {}
    set index 0
    foreach object [dict get $cell objects] {
        if {[dict get $object layer] eq "li1" && [dict get $object role] eq "piece"} {
            lappend li [dict get $object box]
            lappend li_ids $index
        }
        incr index
    }
    foreach object [dict get $cell objects] {
        if {[dict get $object layer] eq "li1" && [dict get $object role] eq "band"} {
            lappend li [dict get $object box]
            lappend li_ids -1
        }
    }
    set nets [components $li]

    set crossings {}
    set x0 [template_steps $target pin_x_offset]
    set dx [template_steps $target pin_x_pitch]
    set y0 [template_steps $target pin_y_offset]
    set dy [template_steps $target pin_y_pitch]
    for {set x $x0} {$x + $half <= $width} {incr x $dx} {
        for {set y $y0} {$y + $half <= $height} {incr y $dy} {
            lappend crossings [list $x $y]
        }
    }

    set placed {}
    set report {}
    foreach pin [dict get $cell pins] {
        set name [dict get $pin text]
        set own {}
        set others {}
        foreach group $nets {
            set boxes {}
            foreach i $group {
                lappend boxes [lindex $li $i]
            }
            set hit 0
            foreach i $group {
                if {[lindex $li_ids $i] == [dict get $pin anchor]} {
                    set hit 1
                }
            }
            if {$hit} {
                lappend own {*}$boxes
            } else {
                lappend others {*}$boxes
            }
        }
        if {![llength $own]} {
            error "[dict get $cell file]: pin $name has no li1 under its label"
        }
        foreach box $placed {
            lappend others $box
        }
        lassign [dict get [lindex [dict get $cell objects] [dict get $pin anchor]] box] px1 py1 px2 py2
        set centre_x [expr {($px1 + $px2) / 2.0}]
        set centre_y [expr {($py1 + $py2) / 2.0}]

        set best {}
        foreach crossing $crossings {
            lassign $crossing x y
            set landing [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
            if {![clear_of $landing $others $spacing]} {
                continue
            }
            set distance [expr {hypot($x - $centre_x, $y - $centre_y)}]
            set joined [joins_or_clears $landing $own $spacing]
            if {$joined && [covered $landing $own]} {
                set choice [list 0 $distance $landing {} inside]
            } elseif {$joined && [touches_any $landing $own]} {
                set choice [list 1 $distance $landing {} overlapping]
            } else {
                # A bridge also closes the notch of a landing just off its strip.
                set bridge [bridge_to $landing $own]
                if {![llength $bridge] || ![clear_of $bridge $others $spacing]
                        || ![joins_or_clears $bridge $own $spacing]} {
                    continue
                }
                set apart {}
                foreach box $own {
                    if {![touches $bridge $box]} {
                        lappend apart $box
                    }
                }
                if {![joins_or_clears $landing $apart $spacing]} {
                    continue
                }
                set choice [list 2 [length_of $bridge] $landing $bridge bridged]
            }
            if {![llength $best] || [lindex $choice 0] < [lindex $best 0]
                    || ([lindex $choice 0] == [lindex $best 0] && [lindex $choice 1] < [lindex $best 1])} {
                set best $choice
            }
        }
        if {![llength $best]} {
            return -code error -errorcode [list RETARGET PIN $name [dict get $pin anchor]] \
                "[dict get $cell file]: pin $name has no free track crossing"
        }
        lassign $best rank distance landing bridge how
        dict lappend cell objects [dict create layer li1 over {} role landing type locali box $landing pin $name]
        lappend placed $landing
        if {[llength $bridge]} {
            dict lappend cell objects [dict create layer li1 over {} role bridge type locali box $bridge pin $name]
            lappend placed $bridge
        }
        dict set pin box $landing
        lappend report [list $name $how [format_box $landing]]
        dict lappend cell landed $pin
    }
    if {[dict exists $cell landed]} {
        dict set cell pins [dict get $cell landed]
        dict unset cell landed
    }
    dict set cell pin_report $report
    return $cell
}

# Li1 of the pin's own net either joins the landing or keeps the spacing,
# since a notch between them is checked as any other space.
proc retarget::joins_or_clears {box own spacing} {
    foreach other $own {
        if {![touches $box $other] && [gap $box $other] < $spacing} {
            return 0
        }
    }
    return 1
}

proc retarget::covered {box boxes} {
    set total 0
    foreach other $boxes {
        set overlap [intersection $box $other]
        if {[llength $overlap]} {
            incr total [area $overlap]
        }
    }
    expr {$total >= [area $box]}
}

proc retarget::intersection {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x2 <= $x1 || $y2 <= $y1} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

proc retarget::touches_any {box boxes} {
    foreach other $boxes {
        if {[touches $box $other]} {
            return 1
        }
    }
    return 0
}

# Distance of two boxes, Euclidean at corners; 0 when they touch.
proc retarget::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, max($ax1, $bx1) - min($ax2, $bx2))}]
    set dy [expr {max(0, max($ay1, $by1) - min($ay2, $by2))}]
    expr {hypot($dx, $dy)}
}

proc retarget::clear_of {box others spacing} {
    foreach other $others {
        if {[overlaps $box $other] || [touches $box $other] || [gap $box $other] < $spacing} {
            return 0
        }
    }
    return 1
}

# A straight bridge, as wide as the landing, from the landing to the nearest
# own box that it can reach along x or y.
proc retarget::bridge_to {landing own} {
    lassign $landing lx1 ly1 lx2 ly2
    set best {}
    foreach box $own {
        lassign $box x1 y1 x2 y2
        if {$y1 <= $ly1 && $y2 >= $ly2} {
            if {$x2 < $lx1} {
                set bridge [list $x1 $ly1 $lx1 $ly2]
            } elseif {$x1 > $lx2} {
                set bridge [list $lx2 $ly1 $x2 $ly2]
            } else {
                continue
            }
        } elseif {$x1 <= $lx1 && $x2 >= $lx2} {
            if {$y2 < $ly1} {
                set bridge [list $lx1 $y1 $lx2 $ly1]
            } elseif {$y1 > $ly2} {
                set bridge [list $lx1 $ly2 $lx2 $y2]
            } else {
                continue
            }
        } else {
            continue
        }
        if {![llength $best] || [length_of $bridge] < [length_of $best]} {
            set best $bridge
        }
    }
    return $best
}

proc retarget::length_of {box} {
    lassign $box x1 y1 x2 y2
    expr {max($x2 - $x1, $y2 - $y1)}
}
