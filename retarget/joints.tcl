# JOINTS
# Strips of one layer that share an edge across the axis are joined along
# their overlap. topology_edges keeps the order of their edges but not the
# overlap, so a solve could slide one strip along the other until the joint
# is narrower than the layer's width rule. The edges here hold it at the
# relaxed width. Poly has no width row and takes poly.1a, the gate length,
# which carries no margin.

# Rule id, layer and relaxed width in steps of each joint rule
proc retarget::joint_widths {} {
    set widths {}
    foreach row [rules::rows] {
        if {[dict get $row kind] eq "width"} {
            lappend widths [list [dict get $row rule] [dict get $row layer] [um_steps [dict get $row relaxed]]]
        }
    }
    set gate [rules::row poly.1a]
    lappend widths [list poly.1a poly [um_steps [dict get $gate relaxed]]]
    return $widths
}

# Length of the shared edge across the axis of two boxes, or 0 when b does
# not sit on a or a on b.
proc retarget::shared_edge {box_a box_b axis} {
    lassign [axis_fields $axis] lo hi plo phi
    if {[lindex $box_a $phi] != [lindex $box_b $plo] && [lindex $box_b $phi] != [lindex $box_a $plo]} {
        return 0
    }
    expr {max(0, min([lindex $box_a $hi], [lindex $box_b $hi]) - max([lindex $box_a $lo], [lindex $box_b $lo]))}
}

# Overlap of a and b along the axis held at least the width either way.
proc retarget::overlap_edges {i j width label} {
    list [list [lo_node $i] [hi_node $j] $width $label] [list [lo_node $j] [hi_node $i] $width $label]
}

proc retarget::joint_edges {objects axis} {
    lassign [axis_fields $axis] lo hi plo phi
    set edges {}
    foreach entry [joint_widths] {
        lassign $entry rule layer width

        # PIECES, LANDINGS AND BRIDGES OF THE LAYER
        # Cuts and gates lie inside pieces, and landings and bridges never
        # move, so a joint is held only where a piece takes part.
        set members {}
        set index 0
        foreach object $objects {
            if {[dict get $object role] in {piece landing bridge} && [member $object $layer]} {
                lappend members $index $object
            }
            incr index
        }
        if {[llength $members] < 4} {
            continue
        }

        # DIRECT JOINTS
        # A source joint narrower than the relaxed width but legal at the
        # kit value is widened, as the width rows widen a strip of that width.
        foreach {i a} $members {
            set box_a [dict get $a box]
            foreach {j b} $members {
                if {$j <= $i || ([dict get $a role] ne "piece" && [dict get $b role] ne "piece")} {
                    continue
                }
                if {[shared_edge $box_a [dict get $b box] $axis] > 0} {
                    lappend edges {*}[overlap_edges $i $j $width $rule]
                }
            }
        }

        # JOINTS THROUGH A THIN MIDDLE
        # Where a piece thinner than the width joins a strip below it to a
        # strip above it, the joint runs between two inner corners, and its
        # width is the diagonal over the strips' own overlap and the middle's
        # thickness. The overlap is held at what that diagonal needs at the
        # present thickness. Strips that do not overlap are linked by the
        # middle alone, whose thickness is then a width of its own.
        foreach {m middle} $members {
            set box [dict get $middle box]
            set thickness [expr {[lindex $box $phi] - [lindex $box $plo]}]
            if {[dict get $middle role] ne "piece" || $thickness >= $width} {
                continue
            }
            set below {}
            set above {}
            foreach {k other} $members {
                set other_box [dict get $other box]
                if {$k == $m || [dict get $other role] ne "piece" || [shared_edge $box $other_box $axis] == 0} {
                    continue
                }
                if {[lindex $other_box $phi] == [lindex $box $plo]} {
                    lappend below $k $other_box
                } else {
                    lappend above $k $other_box
                }
            }
            set needed [expr {int(ceil(sqrt($width * $width - $thickness * $thickness) - 1e-9))}]
            foreach {i box_a} $below {
                foreach {j box_b} $above {
                    if {min([lindex $box_a $hi], [lindex $box_b $hi]) > max([lindex $box_a $lo], [lindex $box_b $lo])} {
                        lappend edges {*}[overlap_edges $i $j $needed $rule]
                    }
                }
            }
        }
    }
    return $edges
}
