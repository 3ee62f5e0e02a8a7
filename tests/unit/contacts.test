source [file join $root retarget retarget.tcl]

namespace eval contacts_test {}

# Verdict and reason of the first cut of the contact report
proc contacts_test::verdict {cell} {
    lassign [lindex [dict get $cell contact_report] 0] verdict - - - reason
    list $verdict $reason
}

proc contacts_test::square_and_gap {cuts} {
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
proc contacts_test::diff_cell {strip_length} {
    set objects [list \
        [dict create layer diff over {nsdm} role piece type ndiff box [list 84 60 [expr {84 + $strip_length}] 118]] \
        [dict create layer licon over {diff nsdm} role cut type ndiffc box {100 72 134 106}] \
        [dict create layer li1 over {} role piece type locali box {70 68 240 110}] \
        [dict create layer nsdm over {} role band type NSDM box {0 -38 460 147}] \
        [dict create layer nwell over {} role band type nwell box {0 397 460 854}]]
    return [dict create name licon_pair width 460 height 816 objects $objects]
}

test contacts-pair-1 {a diffusion strip 0.69 um long takes a second licon} -body {
    set cell [retarget::double_cuts [contacts_test::diff_cell 138]]
    list [lindex [dict get $cell contact_report] 0 0] [contacts_test::square_and_gap [boxes_of $cell cut licon]]
} -result {doubled {34 1}}

test contacts-pair-2 {one step shorter, the licon stays single and nothing moves} -body {
    set before [contacts_test::diff_cell 137]
    set cell [retarget::double_cuts $before]
    list {*}[contacts_test::verdict $cell] [expr {[dict get $cell objects] eq [dict get $before objects]}]
} -match glob -result {single {strip; dogbone: *} 1}

# MCON PAIR
# The relaxed ct.2 is 0.21 um, so the pair runs 0.55 um. The met1 is
# 0.17 + 2 x 0.06 um (m1.4) = 0.29 um high, so m1.5 at 0.09 um takes both
# ends and the met1 needs 0.73 um (146 steps). The li1 encloses each cut
# by 0.10 um, well past any li1 enclosure of mcon.
proc contacts_test::met1_cell {met1_length} {
    set objects [list \
        [dict create layer li1 over {} role piece type locali box {80 60 230 134}] \
        [dict create layer met1 over {} role piece type metal1 box [list 82 68 [expr {82 + $met1_length}] 126]] \
        [dict create layer mcon over {li1} role cut type viali box {100 80 134 114}]]
    return [dict create name mcon_pair width 460 height 816 objects $objects]
}

test contacts-pair-3 {li1 and met1 that hold two mcon cuts get the second} -body {
    set cell [retarget::double_cuts [contacts_test::met1_cell 146]]
    list [lindex [dict get $cell contact_report] 0 0] [llength [boxes_of $cell cut mcon]]
} -result {doubled 2}

test contacts-pair-4 {met1 one step short leaves the mcon single for met1} -body {
    set before [contacts_test::met1_cell 145]
    set cell [retarget::double_cuts $before]
    list {*}[contacts_test::verdict $cell] [expr {[dict get $cell objects] eq [dict get $before objects]}]
} -result {single met1 1}

# MCON PAIR UNDER LI1
# The met1 holds a pair of mcon cuts from x 100 to 210 and no further,
# because m1.5 at 0.09 um (18 steps) takes both of its ends. The li1 ends
# right of the pair, so its right end alone decides the relaxed ct.4
# (4 steps).
proc contacts_test::mcon_cell {li1_right} {
    set objects [list \
        [dict create layer li1 over {} role piece type locali box [list 80 60 $li1_right 134]] \
        [dict create layer met1 over {} role piece type metal1 box {82 68 228 126}] \
        [dict create layer mcon over {li1} role cut type viali box {100 80 134 114}]]
    return [dict create name mcon_pair width 460 height 816 objects $objects]
}

test contacts-ct4-1 {li1 0.02 um past the second mcon lets the pair in} -body {
    set cell [retarget::double_cuts [contacts_test::mcon_cell 214]]
    list [contacts_test::verdict $cell] [boxes_of $cell cut mcon]
} -result {{doubled {}} {{100 80 134 114} {176 80 210 114}}}

test contacts-ct4-2 {li1 0.015 um past it covers the cut but leaves the mcon single} -body {
    set cell [retarget::double_cuts [contacts_test::mcon_cell 213]]
    list [lindex [contacts_test::verdict $cell] 0] [llength [boxes_of $cell cut mcon]]
} -result {single 1}

# POLY CONTACT PAIR BESIDE DIFFUSION
# The poly holds a pair of poly cuts from x 100 to 206 and no further, with
# licon.8a (20 steps) at both ends. A diffusion strip lies right of the
# pair at the given gap. licon.9 (0.255 um, 51 steps) holds for p+ alone
# and licon.14 (0.21 um, 42 steps) for both.
proc contacts_test::poly_cell {gap implant} {
    set left [expr {206 + $gap}]
    set type [expr {$implant eq "psdm" ? "pdiff" : "ndiff"}]
    set objects [list \
        [dict create layer poly over {} role piece type poly box {80 86 226 148}] \
        [dict create layer li1 over {} role piece type locali box {80 96 226 138}] \
        [dict create layer licon over {poly} role cut type polycont box {100 100 134 134}] \
        [dict create layer diff over [list $implant] role piece type $type box [list $left 60 [expr {$left + 84}] 174]]]
    return [dict create name poly_pair width 920 height 816 objects $objects]
}

test contacts-licon9-1 {a poly cut pair 0.255 um from p+ diffusion is doubled} -body {
    set cell [retarget::double_cuts [contacts_test::poly_cell 51 psdm]]
    list [contacts_test::verdict $cell] [boxes_of $cell cut licon]
} -result {{doubled {}} {{100 100 134 134} {172 100 206 134}}}

test contacts-licon9-2 {0.250 um from p+ diffusion the poly cut stays single} -body {
    set cell [retarget::double_cuts [contacts_test::poly_cell 50 psdm]]
    list [contacts_test::verdict $cell] [llength [boxes_of $cell cut licon]]
} -result {{single p-diffusion} 1}

test contacts-licon9-3 {0.250 um from n+ diffusion only licon.14 applies and the pair is doubled} -body {
    set cell [retarget::double_cuts [contacts_test::poly_cell 50 nsdm]]
    contacts_test::verdict $cell
} -result {doubled {}}

# DOGBONE OF A PFET BETWEEN POLY CONTACTS
# One pFET whose source strip is too narrow for two cuts across. Its second
# cut goes into a widening below the strip (y 2.595 to 2.925 um) or, when
# that fails, above it (y 3.315 to 3.645 um). A poly contact stands at the
# given gap beyond each, so both directions meet licon.9.
proc contacts_test::one_pfet {gap} {
    set below [expr {519 - $gap}]
    set above [expr {729 + $gap}]
    set objects [list \
        [dict create layer diff over {psdm} role piece type pdiff box {45 570 247 674}] \
        [dict create layer poly over {} role piece type poly box {106 514 186 776}] \
        [dict create layer poly over {diff psdm lvtn} role gate type pmoslvt box {106 570 186 674}] \
        [dict create layer licon over {diff psdm} role cut type pdiffc box {57 607 91 641}] \
        [dict create layer li1 over {} role piece type locali box {55 579 93 799}] \
        [dict create layer licon over {poly} role cut type polycont box [list 29 [expr {$below - 34}] 63 $below]] \
        [dict create layer licon over {poly} role cut type polycont box [list 29 $above 63 [expr {$above + 34}]]] \
        [dict create layer li1 over {} role band type rail box {0 795 460 837}] \
        [dict create layer met1 over {} role band type rail box {0 768 460 864}] \
        [dict create layer psdm over {} role band type PSDM box {0 477 460 854}] \
        [dict create layer nwell over {} role band type nwell box {0 397 460 854}]]
    return [dict create name one_pfet width 460 height 816 objects $objects]
}

test contacts-licon9-4 {a widening 0.255 um from the poly contacts is drawn} -body {
    set cell [retarget::double_cuts [contacts_test::one_pfet 51]]
    contacts_test::verdict $cell
} -result {doubled dogbone}

test contacts-licon9-5 {at 0.230 um, past licon.14 but short of licon.9, the source stays single} -body {
    set cell [retarget::double_cuts [contacts_test::one_pfet 46]]
    contacts_test::verdict $cell
} -match glob -result {single {*; dogbone: licon.9 to a poly contact}}
