source [file join $root retarget retarget.tcl]

namespace eval contacts_test {}

proc contacts_test::cuts {cell layer} {
    set boxes {}
    foreach object [dict get $cell objects] {
        if {[dict get $object role] eq "cut" && [dict get $object layer] eq $layer} {
            lappend boxes [dict get $object box]
        }
    }
    return $boxes
}

# Verdict and reason of the first cut of the contact report
proc contacts_test::verdict {cell} {
    lassign [lindex [dict get $cell contact_report] 0] verdict - - - reason
    list $verdict $reason
}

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
    list [contacts_test::verdict $cell] [contacts_test::cuts $cell mcon]
} -result {{doubled {}} {{100 80 134 114} {176 80 210 114}}}

test contacts-ct4-2 {li1 0.015 um past it covers the cut but leaves the mcon single} -body {
    set cell [retarget::double_cuts [contacts_test::mcon_cell 213]]
    list [lindex [contacts_test::verdict $cell] 0] [llength [contacts_test::cuts $cell mcon]]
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
    list [contacts_test::verdict $cell] [contacts_test::cuts $cell licon]
} -result {{doubled {}} {{100 100 134 134} {172 100 206 134}}}

test contacts-licon9-2 {0.250 um from p+ diffusion the poly cut stays single} -body {
    set cell [retarget::double_cuts [contacts_test::poly_cell 50 psdm]]
    list [contacts_test::verdict $cell] [llength [contacts_test::cuts $cell licon]]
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
