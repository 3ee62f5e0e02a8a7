# MARGINS
# Every rule of tech/rules.tcl at its relaxed value, as constraints between
# object edges, solved as longest paths in x and then in y, repeated while
# the geometry breaks a constraint. Device W and L, cut sizes and pin
# landings never change.

namespace eval retarget {
    variable max_rounds 8
    variable reach 20          ;# 0.1 um, how far a solve may move an edge at first
    variable reach_limit 160
    variable facing_limit 80   ;# 0.4 um, the reach of the keep-apart edges
    variable keep_limit 40     ;# 0.2 um, the most of a gap that they keep
    variable feol {diff tap poly licon}
}

proc retarget::axis_fields {axis} {
    if {$axis eq "x"} {
        return {0 2 1 3}
    }
    return {1 3 0 2}
}

proc retarget::lo_node {i} { expr {2 * $i + 1} }
proc retarget::hi_node {i} { expr {2 * $i + 2} }

# LAYER MEMBERSHIP
proc retarget::member {object layer} {
    set derived $rules::derived
    if {[dict exists $derived $layer]} {
        lassign [dict get $derived $layer] operator first second
        switch -- $operator {
            and { return [expr {[member $object $first] && [lies_on $object $second]}] }
            or  { return [expr {[member $object $first] || [member $object $second]}] }
        }
    }
    if {$layer eq "npc"} {
        return [member $object polylicon]
    }
    expr {[dict get $object layer] eq $layer}
}

proc retarget::lies_on {object layer} {
    expr {[dict get $object layer] eq $layer || $layer in [dict get $object over]}
}

# Magic grows NPC from each poly licon; its rules act on the grown shape.
proc retarget::grow_of {layer} {
    if {$layer eq "npc"} {
        return 20
    }
    return 0
}

# PAIR RELATIONS
# How two touching objects are tied together, or "" when they are not.
proc retarget::relation {a b} {
    set la [dict get $a layer]
    set lb [dict get $b layer]
    set ra [dict get $a role]
    set rb [dict get $b role]
    if {$ra eq "band" || $rb eq "band"} {
        if {$ra eq "band" && $rb eq "band" && [lsort [list $la $lb]] eq {nsdm psdm}} {
            return join
        }
        return ""
    }
    if {$ra eq "gate" || $rb eq "gate"} {
        if {$ra eq "gate" && $rb eq "gate"} {
            return ""
        }
        set other [expr {$ra eq "gate" ? $lb : $la}]
        if {$other in {poly diff}} {
            return gate
        }
        return ""
    }
    if {$ra eq "cut" || $rb eq "cut"} {
        if {$ra eq "cut" && $rb eq "cut"} {
            return ""
        }
        set cut [expr {$ra eq "cut" ? $a : $b}]
        set other [expr {$ra eq "cut" ? $lb : $la}]
        set other_role [expr {$ra eq "cut" ? $rb : $ra}]
        if {$other_role ne "piece"} {
            return ""
        }
        if {$other eq "li1" || $other in [dict get $cut over]
                || ([dict get $cut layer] eq "mcon" && $other eq "met1")} {
            return [expr {$ra eq "cut" ? "inner" : "outer"}]
        }
        return ""
    }
    if {$la eq $lb} {
        if {$ra eq "piece" && $rb eq "piece"} {
            return join
        }
        if {$ra eq "piece" || $rb eq "piece"} {
            return overlay
        }
        return ""
    }
    if {[lsort [list $la $lb]] eq {diff poly}} {
        return join
    }
    if {$la eq "pwell" && $lb eq "tap"} {
        return outer
    }
    if {$la eq "tap" && $lb eq "pwell"} {
        return inner
    }
    return ""
}

# The edges that keep two touching objects' edge order, with ties held equal
# or, for an inner object, held inside the outer one.
proc retarget::topology_edges {i j a b axis} {
    set kind [relation $a $b]
    if {$kind eq "" || ($kind in {inner outer} && ![overlaps [dict get $a box] [dict get $b box]])} {
        return {}
    }
    lassign [axis_fields $axis] lo hi
    set box_a [dict get $a box]
    set box_b [dict get $b box]
    set edges {}

    # A landing stays fixed while its strip may slide under it, as long as
    # the two keep overlapping.
    if {$kind eq "overlay"} {
        set shared [expr {min([lindex $box_a $hi], [lindex $box_b $hi]) - max([lindex $box_a $lo], [lindex $box_b $lo])}]
        set shared [expr {min($shared, 19)}]
        lappend edges [list [lo_node $i] [hi_node $j] $shared pin] [list [lo_node $j] [hi_node $i] $shared pin]
        return $edges
    }
    foreach side_a {lo hi} field_a [list $lo $hi] node_a [list [lo_node $i] [hi_node $i]] {
        foreach side_b {lo hi} field_b [list $lo $hi] node_b [list [lo_node $j] [hi_node $j]] {
            set va [lindex $box_a $field_a]
            set vb [lindex $box_b $field_b]
            if {$va < $vb} {
                lappend edges [list $node_a $node_b 0 topology]
            } elseif {$vb < $va} {
                lappend edges [list $node_b $node_a 0 topology]
            } elseif {$kind in {inner outer} && $side_a eq $side_b} {
                # a holds b inside when kind is outer, b holds a when inner
                set outer_node [expr {$kind eq "outer" ? $node_a : $node_b}]
                set inner_node [expr {$kind eq "outer" ? $node_b : $node_a}]
                if {$side_a eq "lo"} {
                    lappend edges [list $outer_node $inner_node 0 topology]
                } else {
                    lappend edges [list $inner_node $outer_node 0 topology]
                }
            } else {
                lappend edges [list $node_a $node_b 0 topology] [list $node_b $node_a 0 topology]
            }
        }
    }
    return $edges
}

# Along gap and side gap of two boxes, with b after a along the axis, or {}
# when b is not after a.
proc retarget::facing {box_a box_b axis} {
    lassign [axis_fields $axis] lo hi plo phi
    set along [expr {[lindex $box_b $lo] - [lindex $box_a $hi]}]
    if {$along < 0} {
        return {}
    }
    set side [expr {max(0, max([lindex $box_a $plo], [lindex $box_b $plo]) - min([lindex $box_a $phi], [lindex $box_b $phi]))}]
    return [list $along $side]
}

# Spacing s between a before b along the axis: the full value where they
# face each other, the Euclidean share at a corner, and nothing where the
# other axis carries the corner.
proc retarget::spacing_edge {i j box_a box_b axis spacing label} {
    set gaps [facing $box_a $box_b $axis]
    if {![llength $gaps]} {
        return {}
    }
    lassign $gaps along side
    if {$side >= $spacing} {
        return {}
    }
    if {$side == 0} {
        return [list [list [hi_node $i] [lo_node $j] $spacing $label]]
    }
    if {$along < $side || ($along == $side && $axis eq "y")} {
        return {}
    }
    set needed [expr {int(ceil(sqrt($spacing * $spacing - $side * $side) - 1e-9))}]
    return [list [list [hi_node $i] [lo_node $j] $needed $label]]
}

# OUTER UNION SEARCH
# The outer pieces that bound an inner box on one side: those that cover
# the inner edge, followed outward through pieces stacked against them.
proc retarget::bounding {inner outers side axis} {
    lassign [axis_fields $axis] lo hi plo phi
    set start {}
    foreach {id box} $outers {
        if {[lindex $box $plo] < [lindex $inner $phi] && [lindex $box $phi] > [lindex $inner $plo]} {
            if {$side eq "lo" && [lindex $box $lo] <= [lindex $inner $lo] && [lindex $box $hi] > [lindex $inner $lo]} {
                lappend start $id $box
            }
            if {$side eq "hi" && [lindex $box $lo] < [lindex $inner $hi] && [lindex $box $hi] >= [lindex $inner $hi]} {
                lappend start $id $box
            }
        }
    }
    set leaves {}
    set seen {}
    while {[llength $start]} {
        set next {}
        foreach {id box} $start {
            if {$id in $seen} {
                continue
            }
            lappend seen $id
            set edge [lindex $box [expr {$side eq "lo" ? $lo : $hi}]]
            set span_lo [expr {max([lindex $box $plo], [lindex $inner $plo])}]
            set span_hi [expr {min([lindex $box $phi], [lindex $inner $phi])}]
            set stacked {}
            set cover 0
            foreach {other other_box} $outers {
                set facing_edge [lindex $other_box [expr {$side eq "lo" ? $hi : $lo}]]
                if {$other != $id && $facing_edge == $edge
                        && [lindex $other_box $plo] < $span_hi && [lindex $other_box $phi] > $span_lo} {
                    lappend stacked $other $other_box
                    incr cover [expr {min([lindex $other_box $phi], $span_hi) - max([lindex $other_box $plo], $span_lo)}]
                }
            }
            if {$cover < $span_hi - $span_lo} {
                lappend leaves $id $box
            }
            lappend next {*}$stacked
        }
        set start $next
    }
    return $leaves
}

proc retarget::enclosure_of {inner leaves side axis} {
    lassign [axis_fields $axis] lo hi
    set least ""
    foreach {id box} $leaves {
        if {$side eq "lo"} {
            set value [expr {[lindex $inner $lo] - [lindex $box $lo]}]
        } else {
            set value [expr {[lindex $box $hi] - [lindex $inner $hi]}]
        }
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return $least
}

proc retarget::covered_by {box outers} {
    set boxes {}
    foreach {id outer} $outers {
        lappend boxes $outer
    }
    covered $box $boxes
}

# RULE CONSTRAINTS
proc retarget::rule_edges {objects row axis choices_name} {
    upvar 1 $choices_name choices
    set rule [dict get $row rule]
    set layer [dict get $row layer]
    set kind [dict get $row kind]
    set to [dict get $row to]
    set value [um_steps [dict get $row relaxed]]
    set kit [um_steps [dict get $row kit]]
    lassign [axis_fields $axis] lo hi plo phi
    set edges {}

    set first {}
    set second {}
    set index 0
    foreach object $objects {
        if {$axis eq "y" || [dict get $object role] ne "band"} {
            if {[member $object $layer]} {
                lappend first $index $object
            }
            if {$to ne "" && [member $object $to]} {
                lappend second $index $object
            }
        }
        incr index
    }
    set grow [grow_of $layer]

    switch -- $kind {
        width {
            foreach {i object} $first {
                if {[dict get $object role] in {gate cut}} {
                    continue
                }
                if {[free_across $i $object $first $axis]} {
                    lappend edges [list [lo_node $i] [hi_node $i] [expr {$value - 2 * $grow}] $rule]
                }
            }
        }
        spacing {
            set others [expr {$to eq "" ? $first : $second}]
            foreach {i a} $first {
                foreach {j b} $others {
                    if {$i == $j} {
                        continue
                    }
                    set box_a [dict get $a box]
                    set box_b [dict get $b box]
                    if {[touches $box_a $box_b] || [overlaps $box_a $box_b]} {
                        continue
                    }
                    if {$grow > 0 && [gap $box_a $box_b] - 2 * $grow < $kit} {
                        # Magic bridges NPC shapes this close into one.
                        continue
                    }
                    if {$to eq "" && [filled_between $box_a $box_b $first]} {
                        continue
                    }
                    set needed [expr {$value + 2 * $grow}]
                    lappend edges {*}[spacing_edge $i $j $box_a $box_b $axis $needed $rule]
                    if {$to ne ""} {
                        lappend edges {*}[spacing_edge $j $i $box_b $box_a $axis $needed $rule]
                    }
                }
            }
        }
        enclosure - extension {
            foreach {j inner} $second {
                set inner_box [dict get $inner box]
                set outers {}
                foreach {i outer} $first {
                    if {$i != $j && [overlaps [dict get $outer box] $inner_box]} {
                        lappend outers $i [dict get $outer box]
                    }
                }
                if {![llength $outers]} {
                    continue
                }
                set all {}
                foreach {i outer} $first {
                    if {$i != $j && [dict get $outer role] in {piece band}} {
                        lappend all $i [dict get $outer box]
                    }
                }
                if {![covered_by $inner_box $all]} {
                    continue
                }
                set sides [side_values $rule $kind [dict get $row sides] $j $inner_box $all $value choices]
                foreach side {lo hi} {
                    set needed [dict get $sides $axis$side]
                    foreach {i box} [bounding $inner_box $all $side $axis] {
                        if {$side eq "lo"} {
                            lappend edges [list [lo_node $i] [lo_node $j] $needed $rule]
                        } else {
                            lappend edges [list [hi_node $j] [hi_node $i] $needed $rule]
                        }
                    }
                }
            }
        }
    }
    return $edges
}

# Whether the space between two boxes of a layer is filled by that layer,
# so the two are one shape there and no spacing applies.
proc retarget::filled_between {box_a box_b members} {
    lassign $box_a ax1 ay1 ax2 ay2
    lassign $box_b bx1 by1 bx2 by2
    set x1 [expr {min($ax2, $bx2)}]
    set x2 [expr {max($ax1, $bx1)}]
    set y1 [expr {min($ay2, $by2)}]
    set y2 [expr {max($ay1, $by1)}]
    if {$x1 >= $x2} {
        set x1 [expr {max($ax1, $bx1)}]
        set x2 [expr {min($ax2, $bx2)}]
    }
    if {$y1 >= $y2} {
        set y1 [expr {max($ay1, $by1)}]
        set y2 [expr {min($ay2, $by2)}]
    }
    set between [list $x1 $y1 $x2 $y2]
    if {$x2 <= $x1 || $y2 <= $y1} {
        return 0
    }
    set boxes {}
    foreach {id object} $members {
        lappend boxes [dict get $object box]
    }
    covered $between $boxes
}

# Whether a piece meets no piece of its own layer on both of its sides along
# some line across it, which makes its extent a width.
proc retarget::free_across {i object members axis} {
    lassign [axis_fields $axis] lo hi plo phi
    set box [dict get $object box]
    set span [list [lindex $box $plo] [lindex $box $phi]]
    set blocked {}
    foreach {j other} $members {
        if {$j == $i} {
            continue
        }
        set other_box [dict get $other box]
        if {[lindex $other_box $phi] <= [lindex $box $plo] || [lindex $other_box $plo] >= [lindex $box $phi]} {
            continue
        }
        if {[lindex $other_box $hi] == [lindex $box $lo] || [lindex $other_box $lo] == [lindex $box $hi]
                || [overlaps $other_box $box]} {
            lappend blocked [list [expr {max([lindex $other_box $plo], [lindex $box $plo])}] \
                [expr {min([lindex $other_box $phi], [lindex $box $phi])}]]
        }
    }
    set position [lindex $span 0]
    foreach interval [lsort -integer -index 0 $blocked] {
        lassign $interval a b
        if {$a > $position} {
            return 1
        }
        set position [expr {max($position, $b)}]
    }
    expr {$position < [lindex $span 1]}
}

# Required enclosure per side. A one-direction rule takes the axis where the
# stretched source encloses best, and keeps it in every later solve.
proc retarget::side_values {rule kind sides j inner_box outers value choices_name} {
    upvar 1 $choices_name choices
    set key $rule,$j
    if {![info exists choices($key)]} {
        set found [dict create]
        foreach axis {x y} {
            foreach side {lo hi} {
                dict set found $axis$side [enclosure_of $inner_box [bounding $inner_box $outers $side $axis] $side $axis]
            }
        }
        set x [expr {min([dict get $found xlo], [dict get $found xhi])}]
        set y [expr {min([dict get $found ylo], [dict get $found yhi])}]
        if {$kind eq "extension"} {
            set choices($key) [expr {$x > 0 && ($y <= 0 || $x >= $y) ? {x} : {y}}]
            if {$x <= 0 && $y <= 0} {
                set choices($key) none
            }
        } elseif {$sides eq "adjacent"} {
            set choices($key) [list [expr {[dict get $found xlo] >= [dict get $found xhi] ? "xlo" : "xhi"}] \
                [expr {[dict get $found ylo] >= [dict get $found yhi] ? "ylo" : "yhi"}]]
        } else {
            set choices($key) [expr {$x >= $y ? "x" : "y"}]
        }
    }
    set choice $choices($key)
    set result [dict create xlo 0 xhi 0 ylo 0 yhi 0]
    foreach key {xlo xhi ylo yhi} {
        set axis [string index $key 0]
        if {$sides eq "all" && $kind eq "enclosure"} {
            dict set result $key $value
        } elseif {$sides eq "adjacent"} {
            if {$key in $choice} {
                dict set result $key $value
            }
        } elseif {$axis eq $choice} {
            dict set result $key $value
        }
    }
    return $result
}

# ALL CONSTRAINTS OF ONE AXIS
proc retarget::constraints {cell axis mode choices_name} {
    upvar 1 $choices_name choices
    variable facing_limit
    variable keep_limit
    variable feol
    set objects [dict get $cell objects]
    set count [llength $objects]
    set right [expr {2 * $count + 1}]
    set height [dict get $cell height]
    set zone [expr {[template_steps [limits::template source] rail_li1] / 2}]
    set met1_rail [expr {[template_steps [limits::template target] rail_met1] / 2}]
    lassign [axis_fields $axis] lo hi
    set edges {}

    # PLACEMENT AND SIZES
    set index 0
    foreach object $objects {
        set box [dict get $object box]
        set l [lindex $box $lo]
        set h [lindex $box $hi]
        set role [dict get $object role]
        set layer [dict get $object layer]
        set lo_node [lo_node $index]
        set hi_node [hi_node $index]
        if {$axis eq "x" && $role eq "band"} {
            lappend edges [list 0 $lo_node $l place] [list $lo_node 0 [expr {-$l}] place] \
                [list 0 $hi_node $h place] [list $hi_node 0 [expr {-$h}] place]
            incr index
            continue
        }
        if {$mode eq "compact"} {
            lappend edges [list 0 $lo_node 0 "cell edge"] [list 0 $hi_node 0 "cell edge"] \
                [list $hi_node $right 0 "cell edge"]
        } else {
            variable reach
            foreach node [list $lo_node $hi_node] value [list $l $h] {
                lappend edges [list 0 $node [expr {$value - $reach}] place] \
                    [list $node 0 [expr {-$value - $reach}] place]
            }
        }
        set fixed_lo 0
        set fixed_hi 0
        if {$role in {landing bridge}} {
            set fixed_lo 1
            set fixed_hi 1
        }
        if {$axis eq "y"} {
            if {$role eq "band"} {
                lassign [dict get $object fixed] fixed_lo fixed_hi
            }
            if {$role eq "gate"} {
                set fixed_lo 1
                set fixed_hi 1
            }
            if {$l <= $zone || $l >= $height - $zone || ($layer eq "met1" && $l == $met1_rail)} {
                set fixed_lo 1
            }
            if {$h <= $zone || $h >= $height - $zone || ($layer eq "met1" && $h == $height - $met1_rail)} {
                set fixed_hi 1
            }
        }
        if {$fixed_lo} {
            lappend edges [list 0 $lo_node $l fixed] [list $lo_node 0 [expr {-$l}] "fixed [describe $object]"]
        }
        if {$fixed_hi} {
            lappend edges [list 0 $hi_node $h fixed] [list $hi_node 0 [expr {-$h}] "fixed [describe $object]"]
        }
        set extent [expr {$h - $l}]
        switch -- $role {
            gate {
                if {$axis eq "x"} {
                    set rule [expr {[dict get $object type] eq "pmoslvt" ? "poly.1b" : "poly.1a"}]
                } else {
                    set rule difftap.2
                }
                lappend edges [list $lo_node $hi_node $extent $rule] [list $hi_node $lo_node [expr {-$extent}] $rule]
            }
            cut {
                set rule [expr {[dict get $object layer] eq "licon" ? "licon.1" : "ct.1"}]
                lappend edges [list $lo_node $hi_node $extent $rule] [list $hi_node $lo_node [expr {-$extent}] $rule]
            }
            default {
                if {$axis eq "x" && [dict get $object layer] in {diff tap}} {
                    lappend edges [list $lo_node $hi_node 0 size]
                } else {
                    lappend edges [list $lo_node $hi_node $extent size]
                }
            }
        }
        incr index
    }
    if {$axis eq "x"} {
        lappend edges [list 0 $right [dict get $cell width] "source width"]
    }

    # TOPOLOGY AND KEEP-APART
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $objects $i]
        if {$axis eq "x" && [dict get $a role] eq "band"} {
            continue
        }
        set box_a [dict get $a box]
        set layer_a [dict get $a layer]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $objects $j]
            if {$axis eq "x" && [dict get $b role] eq "band"} {
                continue
            }
            set box_b [dict get $b box]
            if {[touches $box_a $box_b]} {
                lappend edges {*}[topology_edges $i $j $a $b $axis]
                continue
            }
            set layer_b [dict get $b layer]
            if {$layer_a ni $feol || $layer_b ni $feol} {
                continue
            }
            if {[llength [lsearch -all -inline -regexp [list [dict get $a role] [dict get $b role]] {^(band|landing|bridge)$}]]} {
                continue
            }
            foreach {p q pb qb} [list $i $j $box_a $box_b $j $i $box_b $box_a] {
                set gaps [facing $pb $qb $axis]
                if {[llength $gaps] && [lindex $gaps 0] < $facing_limit && [lindex $gaps 1] < $facing_limit} {
                    lappend edges [list [hi_node $p] [lo_node $q] [expr {min([lindex $gaps 0], $keep_limit)}] "keep apart"]
                }
            }
        }
    }

    lappend edges {*}[joint_edges $objects $axis]

    # RULES
    foreach row [rules::rows] {
        if {[dict get $row kind] in {size device}} {
            continue
        }
        lappend edges {*}[rule_edges $objects $row $axis choices]
    }

    # CELL EDGES
    # Half of each same-layer spacing from the side edges, so any neighbour
    # in any flip keeps the full spacing; the same at the top and bottom
    # for layers that no rail carries.
    foreach row [rules::rows] {
        if {[dict get $row kind] ne "spacing" || [dict get $row to] ne ""} {
            continue
        }
        set layer [dict get $row layer]
        if {$axis eq "y" && $layer in {li1 met1 mcon}} {
            continue
        }
        set grow [grow_of $layer]
        set spacing [um_steps [dict get $row relaxed]]
        set clearance [expr {($spacing + 1) / 2 + $grow}]
        set label "[dict get $row rule] at the cell edge"
        set index 0
        foreach object $objects {
            if {[dict get $object role] ne "band" && [member $object $layer]} {
                set box [dict get $object box]
                if {$axis eq "x"} {
                    lappend edges [list 0 [lo_node $index] $clearance $label] \
                        [list [hi_node $index] $right $clearance $label]
                } else {
                    if {[lindex $box $lo] > $zone} {
                        lappend edges [list 0 [lo_node $index] $clearance $label]
                    }
                    if {[lindex $box $hi] < $height - $zone} {
                        lappend edges [list [hi_node $index] 0 [expr {$clearance - $height}] $label]
                    }
                }
            }
            incr index
        }
    }
    return $edges
}

proc retarget::describe {object} {
    set text "[dict get $object role] [dict get $object type]"
    if {[dict exists $object pin]} {
        append text " of pin [dict get $object pin]"
    }
    return "$text at [format_box [dict get $object box]]"
}

# ONE SOLVE
# Compact: pack from the left, set the width in whole sites, centre the
# content and shrink each piece back to its least extent. Box: every edge
# may move by the reach either way; the least and the greatest solutions
# are averaged, which meets every constraint because the constraints are
# differences. The reach doubles when it is too short.
proc retarget::solve_axis {cell axis mode choices_name} {
    upvar 1 $choices_name choices
    variable reach
    variable reach_limit
    set objects [dict get $cell objects]
    set count [expr {2 * [llength $objects] + 2}]
    set right [expr {$count - 1}]
    set site [template_steps [limits::template target] site_width]
    lassign [axis_fields $axis] lo hi
    set saved $reach
    while 1 {
        set edges [constraints $cell $axis $mode choices]
        if {![catch {longest $count $edges "[dict get $cell name] $axis"} result options]} {
            break
        }
        if {$mode eq "compact" || 2 * $reach > $reach_limit} {
            set reach $saved
            set code [dict get $options -errorcode]
            if {[lrange $code 0 1] eq {RETARGET CYCLE}} {
                dict set options -errorcode [list RETARGET CYCLE $axis [cycle_span $cell $axis [lindex $code 2]] [lindex $code 3]]
            }
            return -options $options $result
        }
        set reach [expr {2 * $reach}]
    }
    set reach $saved
    lassign $result values path

    set report {}
    set held [dict create]
    if {$axis eq "x"} {
        set needed [lindex $values $right]
        set sites [expr {max(($needed + $site - 1) / $site, [dict get $cell width] / $site)}]
        set width [expr {$sites * $site}]
        if {$width > [dict get $cell width]} {
            set report [attribute $cell $edges $values $path $right $width]
        }
        dict set held $right $width
        dict set cell width $width
    }
    set bounds [upper $count $edges $held]

    if {$mode eq "compact"} {
        # Shift the packed cell right by half its spare room. The smaller of
        # that and each edge's upper bound still meets every constraint.
        set shift [expr {([dict get $cell width] - $needed) / 2}]
        set centred {}
        foreach low $values high $bounds {
            lappend centred [expr {min($high, $low + $shift)}]
        }

        # Packing from the left widens every piece whose left edge nothing
        # holds, so each left edge then moves right as far as the held
        # right edges allow.
        for {set i 0} {$i < [llength $objects]} {incr i} {
            dict set held [hi_node $i] [lindex $centred [hi_node $i]]
        }
        set values [upper $count $edges $held]
    } else {
        set middle {}
        foreach low $values high $bounds {
            if {$low eq "" || $high eq ""} {
                lappend middle $low
            } else {
                lappend middle [expr {($low + $high) / 2}]
            }
        }
        set values $middle
    }

    set placed {}
    set index 0
    foreach object $objects {
        set box [dict get $object box]
        lset box $lo [lindex $values [lo_node $index]]
        lset box $hi [lindex $values [hi_node $index]]
        if {$axis eq "x" && [dict get $object role] eq "band"} {
            lset box 2 [dict get $cell width]
        }
        dict set object box $box
        lappend placed $object
        incr index
    }
    dict set cell objects $placed
    return [list $cell $report]
}

# The labels of the constraints that the present geometry breaks.
proc retarget::violations {cell axis choices_name} {
    upvar 1 $choices_name choices
    set objects [dict get $cell objects]
    set right [expr {2 * [llength $objects] + 1}]
    lassign [axis_fields $axis] lo hi
    set value(0) 0
    set value($right) [dict get $cell width]
    set index 0
    foreach object $objects {
        set box [dict get $object box]
        set value([lo_node $index]) [lindex $box $lo]
        set value([hi_node $index]) [lindex $box $hi]
        incr index
    }
    set broken {}
    foreach edge [constraints $cell $axis box choices] {
        lassign $edge from to weight label
        if {$label eq "place"} {
            continue
        }
        if {$value($to) < $value($from) + $weight} {
            lappend broken $label
        }
    }
    return [lsort -unique $broken]
}

# SITES AND THE RULES THAT FORCED THEM
# Along the critical path to the right edge, each edge adds its weight less
# the distance its ends had before the solve. The added sites go, in path
# order, to the rules whose growth first fills each new site.
proc retarget::attribute {cell edges values path right width} {
    set site [template_steps [limits::template target] site_width]
    set before [dict get $cell width]
    set starts [dict create 0 0 $right $before]
    set index 0
    foreach object [dict get $cell objects] {
        lassign [dict get $object box] x1 y1 x2 y2
        dict set starts [lo_node $index] $x1
        dict set starts [hi_node $index] $x2
        incr index
    }
    set chain {}
    set node $right
    while {$node != 0} {
        set edge [lindex $edges [lindex $path $node]]
        lassign $edge from to weight label
        set growth [expr {$weight - ([dict get $starts $to] - [dict get $starts $from])}]
        set chain [linsert $chain 0 [list $label $growth]]
        set node $from
    }
    set slack 0
    foreach step $chain {
        if {[lindex $step 1] < 0} {
            incr slack [expr {-[lindex $step 1]}]
        }
    }
    set added [expr {($width - $before) / $site}]
    set report {}
    set filled [expr {-$slack}]
    set next 1
    foreach step $chain {
        lassign $step label growth
        if {$growth <= 0} {
            continue
        }
        incr filled $growth
        while {$next <= $added && $filled > ($next - 1) * $site} {
            lappend report [list [expr {$before / $site + $next}] $label]
            incr next
        }
    }
    while {$next <= $added} {
        lappend report [list [expr {$before / $site + $next}] [lindex [lindex $chain end] 0]]
        incr next
    }
    set growth {}
    foreach step $chain {
        lassign $step label amount
        if {$amount > 0} {
            dict incr growth $label $amount
        }
    }
    return [dict create sites $report growth $growth]
}

# ROUNDS
proc retarget::compact {cell choices_name} {
    upvar 1 $choices_name choices
    dict set cell source_sites [expr {[dict get $cell width] / [template_steps [limits::template target] site_width]}]
    lassign [solve_axis $cell x compact choices] cell report
    dict set cell site_reports [expr {[llength $report] ? [list $report] : {}}]
    return $cell
}

proc retarget::margins {cell choices_name} {
    upvar 1 $choices_name choices
    variable max_rounds
    for {set round 0} {1} {incr round} {
        set broken_x [violations $cell x choices]
        set broken_y [violations $cell y choices]
        if {![llength $broken_x] && ![llength $broken_y]} {
            dict set cell rounds $round
            return $cell
        }
        if {$round >= $max_rounds} {
            break
        }
        if {[llength $broken_x]} {
            lassign [solve_axis $cell x box choices] cell report
            if {[llength $report]} {
                dict lappend cell site_reports $report
            }
        }
        if {[llength [violations $cell y choices]]} {
            lassign [solve_axis $cell y box choices] cell report
        }
    }
    error "[dict get $cell name]: the margins do not converge in $max_rounds rounds; still broken: [join [lsort -unique [concat $broken_x $broken_y]] {, }]"
}
