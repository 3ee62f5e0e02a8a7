source [file join $root retarget retarget.tcl]

# JOGS IN AN EMPTY CELL
# Boxes are in grid steps, listed lower first unless flipped.
proc joint_cell {layer boxes {flipped 0} {roles {}}} {
    set type [dict get {li1 locali poly poly met1 metal1 diff ndiff} $layer]
    set over [expr {$layer eq "diff" ? {nsdm} : {}}]
    if {$flipped} {
        set boxes [lreverse $boxes]
        set roles [lreverse $roles]
    }
    set objects {}
    foreach box $boxes role [lrange [concat $roles [lrepeat [llength $boxes] piece]] 0 [llength $boxes]-1] {
        lappend objects [dict create layer $layer over $over role $role type $type box $box]
    }
    return [dict create name jog file jog width 276 height 816 objects $objects pins {}]
}

# A lower strip from x 100 and an upper strip that overlaps its right end
# by the given steps.
proc joint_jog {layer overlap {lower_width 60} {upper_width 78} {flipped 0}} {
    set lower [list 100 300 [expr {100 + $lower_width}] 400]
    set x1 [expr {100 + $lower_width - $overlap}]
    set upper [list $x1 400 [expr {$x1 + $upper_width}] 500]
    joint_cell $layer [list $lower $upper] $flipped
}

proc joint_overlap {cell first second} {
    lassign [dict get [lindex [dict get $cell objects] $first] box] ax1 - ax2
    lassign [dict get [lindex [dict get $cell objects] $second] box] bx1 - bx2
    expr {min($ax2, $bx2) - max($ax1, $bx1)}
}

# Broken rules before, then the overlap and the broken rules after margins.
proc joint_solved {cell {first 0} {second 1}} {
    array set choices {}
    set before [retarget::violations $cell x choices]
    set solved [retarget::margins $cell choices]
    list $before [joint_overlap $solved $first $second] [retarget::violations $solved x choices]
}

# EDGES
test retarget-joints-1 {an li1 jog gets two li.1 edges of 0.19 um across x and none across y} -body {
    set objects [dict get [joint_jog li1 38] objects]
    list [retarget::joint_edges $objects x] [retarget::joint_edges $objects y]
} -result {{{1 4 38 li.1} {3 2 38 li.1}} {}}

test retarget-joints-2 {each layer takes its width at the relaxed value from the rule table} -body {
    set widths {}
    foreach layer {li1 poly met1 diff} {
        lappend widths [lsort -unique [lmap edge [retarget::joint_edges [dict get [joint_jog $layer 40] objects] x] {lrange $edge 2 3}]]
    }
    set widths
} -result {{{38 li.1}} {{30 poly.1a}} {{34 m1.1}} {{34 difftap.1}}}

test retarget-joints-3 {strips that only meet at a corner or lie apart get no edge} -body {
    list [retarget::joint_edges [dict get [joint_cell li1 {{100 300 160 400} {160 400 220 500}}] objects] x] \
        [retarget::joint_edges [dict get [joint_cell li1 {{100 300 160 400} {100 410 160 500}}] objects] x]
} -result {{} {}}

test retarget-joints-4 {a piece on a landing is held, a bridge on its landing is not} -body {
    set piece_landing [joint_cell li1 {{100 300 160 400} {140 400 178 438}} 0 {piece landing}]
    set bridge_landing [joint_cell li1 {{100 300 138 400} {100 400 138 438}} 0 {bridge landing}]
    list [retarget::joint_edges [dict get $piece_landing objects] x] [retarget::joint_edges [dict get $bridge_landing objects] x]
} -result {{{1 4 38 li.1} {3 2 38 li.1}} {}}

test retarget-joints-5 {a bridge that ends on the side of its strip is held across y} -body {
    set cell [joint_cell li1 {{100 300 140 500} {140 380 200 418}} 0 {piece bridge}]
    list [retarget::joint_edges [dict get $cell objects] x] [retarget::joint_edges [dict get $cell objects] y]
} -result {{} {{1 4 38 li.1} {3 2 38 li.1}}}

# THIN MIDDLE
# A lower and an upper strip joined by a middle 20 steps thick: their own
# overlap must reach ceil(sqrt(38^2 - 20^2)) = 33 steps.
test retarget-joints-6 {strips joined through a thin middle keep the overlap that the diagonal needs} -body {
    set cell [joint_cell li1 {{100 300 160 400} {100 400 220 420} {140 420 220 520}}]
    lsearch -all -inline -regexp [retarget::joint_edges [dict get $cell objects] x] {^(1 6|5 2) }
} -result {{1 6 33 li.1} {5 2 33 li.1}}

test retarget-joints-7 {the thin middle's strips are widened to that overlap} -body {
    joint_solved [joint_cell li1 {{100 300 160 400} {100 400 220 420} {140 420 220 520}}] 0 2
} -result {li.1 33 {}}

test retarget-joints-8 {strips that do not overlap leave the thin middle to its own width} -body {
    set cell [joint_cell li1 {{100 300 160 400} {100 400 240 420} {180 420 240 520}}]
    lsearch -all -inline -regexp [retarget::joint_edges [dict get $cell objects] x] {^(1 6|5 2) }
} -result {}

# SOLVES
test retarget-joints-9 {an li1 jog exactly 0.19 um wide is left alone} -body {
    array set choices {}
    set cell [joint_jog li1 38]
    set solved [retarget::margins $cell choices]
    list [retarget::violations $cell x choices] [expr {[dict get $solved objects] eq [dict get $cell objects]}]
} -result {{} 1}

test retarget-joints-10 {an li1 jog one grid step narrower is widened to 0.19 um} -body {
    joint_solved [joint_jog li1 37]
} -result {li.1 38 {}}

test retarget-joints-11 {an li1 jog at the kit's 0.17 um is widened to 0.19 um} -body {
    joint_solved [joint_jog li1 34]
} -result {li.1 38 {}}

test retarget-joints-12 {a poly L-shape exactly 0.15 um wide is left alone} -body {
    array set choices {}
    set cell [joint_jog poly 30]
    set solved [retarget::margins $cell choices]
    list [retarget::violations $cell x choices] [expr {[dict get $solved objects] eq [dict get $cell objects]}]
} -result {{} 1}

test retarget-joints-13 {a poly L-shape one grid step narrower is widened to 0.15 um} -body {
    joint_solved [joint_jog poly 29]
} -result {poly.1a 30 {}}

test retarget-joints-14 {unequal li1 strips, either one above and either one first, are widened to 0.19 um} -body {
    set results {}
    foreach {lower upper} {100 40 40 100} {
        foreach flipped {0 1} {
            lappend results [joint_solved [joint_jog li1 37 $lower $upper $flipped]]
        }
    }
    set results
} -result {{li.1 38 {}} {li.1 38 {}} {li.1 38 {}} {li.1 38 {}}}

test retarget-joints-15 {unequal poly strips, either one above and either one first, are widened to 0.15 um} -body {
    set results {}
    foreach {lower upper} {100 40 40 100} {
        foreach flipped {0 1} {
            lappend results [joint_solved [joint_jog poly 29 $lower $upper $flipped]]
        }
    }
    set results
} -result {{poly.1a 30 {}} {poly.1a 30 {}} {poly.1a 30 {}} {poly.1a 30 {}}}

# The upper strip keeps li.3 to a strip at the cell edge, so only the lower
# one can pack left, which narrows the joint to 7 steps without its edges.
test retarget-joints-16 {the packing x solve keeps a joint that it would narrow} -body {
    array set choices {}
    set cell [joint_cell li1 {{50 300 133 400} {95 400 180 500} {19 440 57 500}}]
    lassign [retarget::solve_axis $cell x compact choices] solved
    list [joint_overlap $solved 0 1] [retarget::violations $solved x choices]
} -result {38 {}}
