source [file join $root retarget retarget.tcl]

namespace eval steps_test {}

proc steps_test::boxes {cell layer} {
    set boxes {}
    foreach object [dict get $cell objects] {
        if {[dict get $object layer] eq $layer} {
            lappend boxes [dict get $object box]
        }
    }
    return $boxes
}

proc steps_test::square_and_gap {cuts} {
    set sizes {}
    foreach box $cuts {
        lassign $box x1 y1 x2 y2
        lappend sizes [expr {$x2 - $x1}] [expr {$y2 - $y1}]
    }
    list [lsort -unique $sizes] [expr {[retarget::gap {*}$cuts] >= [retarget::relaxed_steps licon.2]}]
}

# LICON PAIR
# The relaxed licon.2 is 0.19 um, so the pair runs 0.17 + 0.19 + 0.17 =
# 0.53 um. The strip is 0.17 + 2 x 0.06 um (licon.5a) = 0.29 um high, too
# low for licon.5c across it, so licon.5c at 0.08 um takes both ends and
# the strip needs 0.69 um (138 steps). The implant band ends 0.145 um
# (nsd.5a) above the strip and the cell edge lies below it, so a dogbone
# cannot fit either way.
proc steps_test::diff_cell {strip_length} {
    set objects [list \
        [dict create layer diff over {nsdm} role piece type ndiff box [list 84 60 [expr {84 + $strip_length}] 118]] \
        [dict create layer licon over {diff nsdm} role cut type ndiffc box {100 72 134 106}] \
        [dict create layer li1 over {} role piece type locali box {70 68 240 110}] \
        [dict create layer nsdm over {} role band type NSDM box {0 -38 460 147}] \
        [dict create layer nwell over {} role band type nwell box {0 397 460 854}]]
    return [dict create name licon_pair width 460 height 816 objects $objects]
}

test retarget-steps-contacts-1 {a diffusion strip 0.69 um long takes a second licon} -body {
    set cell [retarget::double_cuts [steps_test::diff_cell 138]]
    list [lindex [dict get $cell contact_report] 0 0] [steps_test::square_and_gap [steps_test::boxes $cell licon]]
} -result {doubled {34 1}}

test retarget-steps-contacts-2 {one step shorter, the licon stays single and nothing moves} -body {
    set before [steps_test::diff_cell 137]
    set cell [retarget::double_cuts $before]
    lassign [lindex [dict get $cell contact_report] 0] verdict - - - reason
    list $verdict $reason [expr {[dict get $cell objects] eq [dict get $before objects]}]
} -match glob -result {single {strip; dogbone: *} 1}

# MCON PAIR
# The relaxed ct.2 is 0.21 um, so the pair runs 0.55 um. The met1 is
# 0.17 + 2 x 0.06 um (m1.4) = 0.29 um high, so m1.5 at 0.09 um takes both
# ends and the met1 needs 0.73 um (146 steps). The li1 encloses each cut
# by 0.10 um, well past any li1 enclosure of mcon.
proc steps_test::mcon_cell {met1_length} {
    set objects [list \
        [dict create layer li1 over {} role piece type locali box {80 60 230 134}] \
        [dict create layer met1 over {} role piece type metal1 box [list 82 68 [expr {82 + $met1_length}] 126]] \
        [dict create layer mcon over {li1} role cut type viali box {100 80 134 114}]]
    return [dict create name mcon_pair width 460 height 816 objects $objects]
}

test retarget-steps-contacts-3 {li1 and met1 that hold two mcon cuts get the second} -body {
    set cell [retarget::double_cuts [steps_test::mcon_cell 146]]
    list [lindex [dict get $cell contact_report] 0 0] [llength [steps_test::boxes $cell mcon]]
} -result {doubled 2}

test retarget-steps-contacts-4 {met1 one step short leaves the mcon single for met1} -body {
    set before [steps_test::mcon_cell 145]
    set cell [retarget::double_cuts $before]
    lassign [lindex [dict get $cell contact_report] 0] verdict - - - reason
    list $verdict $reason [expr {[dict get $cell objects] eq [dict get $before objects]}]
} -result {single met1 1}

# MARGINS ROUNDS
proc steps_test::li1_cell {name boxes} {
    set objects {}
    foreach box $boxes {
        lappend objects [dict create layer li1 over {} role piece type locali box $box]
    }
    return [dict create name $name file $name width 276 height 816 objects $objects pins {}]
}

# A fresh choices array, so no enclosure side chosen by another test is
# reused. The caller restores max_rounds.
proc steps_test::margins {cell rounds} {
    set retarget::max_rounds $rounds
    array set choices {}
    if {[catch {retarget::margins $cell choices} result]} {
        return "error: $result"
    }
    return "rounds [dict get $result rounds]"
}

# The x solve that parts the two strips side by side also shifts the upper
# strip left, toward the corner of the left one, and only the second round
# mends that corner.
set steps_test::corner [steps_test::li1_cell corner {{137 326 179 421} {184 315 234 353} {196 443 255 549}}]

# The y solve that parts the middle strip from the narrow one below lifts it
# toward the corner of the upper left strip, so li.3 breaks again in x while
# the narrow strip's li.1 is mended.
set steps_test::narrow [steps_test::li1_cell narrow {{152 284 203 346} {71 368 130 445} {157 206 194 275}}]

test retarget-steps-margins-1 {a cell that needs two rounds fails in one, naming the cell and the rule} -setup {
    set steps_test::saved $retarget::max_rounds
} -cleanup {
    set retarget::max_rounds $steps_test::saved
} -body {
    list [steps_test::margins $steps_test::corner 8] [steps_test::margins $steps_test::corner 1]
} -result {{rounds 2} {error: corner: the margins do not converge in 1 rounds; still broken: li.3}}

test retarget-steps-margins-2 {a cell that one solve mends passes with a limit of one round} -setup {
    set steps_test::saved $retarget::max_rounds
} -cleanup {
    set retarget::max_rounds $steps_test::saved
} -body {
    steps_test::margins [steps_test::li1_cell gap {{100 300 140 400} {177 300 217 400}}] 1
} -result {rounds 1}

test retarget-steps-margins-3 {the message names only the rules still broken after the last round} -setup {
    set steps_test::saved $retarget::max_rounds
} -cleanup {
    set retarget::max_rounds $steps_test::saved
} -body {
    list [steps_test::margins $steps_test::narrow 8] [steps_test::margins $steps_test::narrow 1]
} -result {{rounds 2} {error: narrow: the margins do not converge in 1 rounds; still broken: li.3}}

test retarget-steps-margins-4 {a limit of no rounds gives the message for a broken cell} -setup {
    set steps_test::saved $retarget::max_rounds
} -cleanup {
    set retarget::max_rounds $steps_test::saved
} -body {
    steps_test::margins [steps_test::li1_cell gap {{100 300 140 400} {177 300 217 400}}] 0
} -result {error: gap: the margins do not converge in 0 rounds; still broken: li.3}

test retarget-steps-margins-5 {a limit of no rounds passes a cell that breaks nothing} -setup {
    set steps_test::saved $retarget::max_rounds
} -cleanup {
    set retarget::max_rounds $steps_test::saved
} -body {
    steps_test::margins [steps_test::li1_cell clean {{100 300 140 400} {178 300 218 400}}] 0
} -result {rounds 0}
