# STRETCH
# The y map: rails and device bands move rigidly, the gaps between them
# grow linearly. Breakpoints are source and target y in grid steps.
proc retarget::y_map {cell} {
    set source [limits::template source]
    set target [limits::template target]
    set height [dict get $cell height]
    set rail [expr {[template_steps $source rail_li1] / 2}]
    set well [template_steps $source nwell_bottom]
    set lower {}
    set upper {}
    foreach object [dict get $cell objects] {
        if {[dict get $object layer] ni {diff tap} || [dict get $object role] ne "piece"} {
            continue
        }
        lassign [dict get $object box] x1 y1 x2 y2
        if {$y1 + $y2 < 2 * $well} {
            lappend lower $y1 $y2
        } else {
            lappend upper $y1 $y2
        }
    }
    set top [expr {$height - $rail}]
    set lift [expr {[template_steps $target height] - $height}]

    # A filler has no diffusion, so only its rails move.
    if {![llength $lower] && ![llength $upper]} {
        return [list [list $rail $rail] [list $top [expr {$top + $lift}]]]
    }
    if {![llength $lower] || ![llength $upper]} {
        error "[dict get $cell file]: the cell needs diffusion both below and inside the well to place its bands"
    }
    set a0 [tcl::mathfunc::min {*}$lower]
    set a1 [tcl::mathfunc::max {*}$lower]
    set b0 [tcl::mathfunc::min {*}$upper]
    set b1 [tcl::mathfunc::max {*}$upper]
    if {!($rail < $a0 && $a1 < $b0 && $b1 < $top)} {
        error "[dict get $cell file]: the diffusion bands overlap each other or the rails"
    }
    set lower_shift [template_steps $target nfet_band_shift]
    set upper_shift [template_steps $target pfet_band_shift]
    return [list \
        [list $rail $rail] \
        [list $a0 [expr {$a0 + $lower_shift}]] [list $a1 [expr {$a1 + $lower_shift}]] \
        [list $b0 [expr {$b0 + $upper_shift}]] [list $b1 [expr {$b1 + $upper_shift}]] \
        [list $top [expr {$top + $lift}]]]
}

proc retarget::map_y {map y} {
    lassign [lindex $map 0] first_source first_target
    if {$y <= $first_source} {
        return [expr {$y + $first_target - $first_source}]
    }
    for {set i 1} {$i < [llength $map]} {incr i} {
        lassign [lindex $map $i-1] s0 t0
        lassign [lindex $map $i] s1 t1
        if {$y <= $s1} {
            return [expr {$t0 + round(double($y - $s0) * ($t1 - $t0) / ($s1 - $s0))}]
        }
    }
    lassign [lindex $map end] last_source last_target
    return [expr {$y + $last_target - $last_source}]
}

# Cuts keep their size about a moved centre; everything else moves by edge.
# A met1 edge on the inner edge of a met1 rail stays on it, since the gap
# it closes grows.
proc retarget::stretch {cell} {
    set map [y_map $cell]
    set source [limits::template source]
    set target [limits::template target]
    set source_rail [expr {[template_steps $source rail_met1] / 2}]
    set target_rail [expr {[template_steps $target rail_met1] / 2}]
    set rail_edges [dict create $source_rail $target_rail \
        [expr {[dict get $cell height] - $source_rail}] [expr {[template_steps $target height] - $target_rail}]]
    set objects {}
    foreach object [dict get $cell objects] {
        lassign [dict get $object box] x1 y1 x2 y2
        if {[dict get $object role] eq "cut"} {
            set size [expr {$y2 - $y1}]
            set centre [map_y $map [expr {($y1 + $y2) / 2.0}]]
            set y1 [expr {int(round($centre - $size / 2.0))}]
            set y2 [expr {$y1 + $size}]
        } elseif {[dict get $object layer] eq "met1"} {
            set y1 [expr {[dict exists $rail_edges $y1] ? [dict get $rail_edges $y1] : [map_y $map $y1]}]
            set y2 [expr {[dict exists $rail_edges $y2] ? [dict get $rail_edges $y2] : [map_y $map $y2]}]
        } else {
            set y1 [map_y $map $y1]
            set y2 [map_y $map $y2]
        }
        dict set object box [list $x1 $y1 $x2 $y2]
        lappend objects $object
    }
    dict set cell objects $objects

    set pins {}
    foreach pin [dict get $cell pins] {
        lassign [dict get $pin box] x1 y1 x2 y2
        dict set pin box [list $x1 [map_y $map $y1] $x2 [map_y $map $y2]]
        lappend pins $pin
    }
    dict set cell pins $pins

    # Implant bands at the source template's edges take the target's edges;
    # other edges, such as the tap's inner ones, are stretched.
    set edges [dict create]
    foreach key {nsdm_bottom nsdm_top psdm_bottom psdm_top} {
        dict set edges [template_steps $source $key] [template_steps $target $key]
    }
    dict set edges [template_steps $source height] [template_steps $target height]
    set bands {}
    dict for {name values} [dict get $cell implants] {
        foreach {x1 y1 x2 y2} $values {
            set mapped {}
            foreach y [list $y1 $y2] {
                if {[dict exists $edges $y]} {
                    lappend mapped [dict get $edges $y] 1
                } else {
                    lappend mapped [map_y $map $y] 0
                }
            }
            lassign $mapped t1 fixed1 t2 fixed2
            lappend bands [dict create layer [string tolower $name] over {} role band type $name \
                box [list 0 $t1 [dict get $cell width] $t2] fixed [list $fixed1 $fixed2]]
        }
    }
    dict set cell objects [concat [dict get $cell objects] $bands [template_bands $cell]]
    dict set cell height [template_steps $target height]
    return $cell
}

# Rails, the well and the LVTN bands of the target, fixed in y. Their x
# span is the whole cell, so the x solve leaves them out.
proc retarget::template_bands {cell} {
    set target [limits::template target]
    set width [dict get $cell width]
    set height [template_steps $target height]
    set li [expr {[template_steps $target rail_li1] / 2}]
    set met1 [expr {[template_steps $target rail_met1] / 2}]
    set bands {}
    foreach y [list 0 $height] {
        lappend bands [dict create layer li1 over {} role band type rail \
            box [list 0 [expr {$y - $li}] $width [expr {$y + $li}]] fixed {1 1}]
        lappend bands [dict create layer met1 over {} role band type rail \
            box [list 0 [expr {$y - $met1}] $width [expr {$y + $met1}]] fixed {1 1}]
    }
    lappend bands [dict create layer nwell over {} role band type nwell \
        box [list 0 [template_steps $target nwell_bottom] $width [template_steps $target nwell_top]] fixed {1 1}]
    # A filler carries the bands across the gap it fills; a tap has none.
    if {[has_gates $cell] || [is_filler $cell]} {
        lappend bands [dict create layer lvtn over {} role band type lvtn \
            box [list 0 [template_steps $target lvtn_bottom] $width [template_steps $target lvtn_nfet_top]] fixed {1 1}]
        lappend bands [dict create layer lvtn over {} role band type lvtn \
            box [list 0 [template_steps $target lvtn_pfet_bottom] $width [template_steps $target lvtn_top]] fixed {1 1}]
    }
    return $bands
}

proc retarget::has_gates {cell} {
    foreach object [dict get $cell objects] {
        if {[dict get $object role] eq "gate"} {
            return 1
        }
    }
    return 0
}

proc retarget::is_filler {cell} {
    foreach object [dict get $cell objects] {
        if {[dict get $object layer] in {diff tap poly}} {
            return 0
        }
    }
    return 1
}
