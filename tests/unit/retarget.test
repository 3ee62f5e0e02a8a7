source [file join $root retarget retarget.tcl]

proc case_path {name} {
    return [file join $::root tests cases $name]
}

proc retarget_error {name} {
    if {![catch {retarget::read_mag [case_path $name]} message]} {
        return "no error"
    }
    return $message
}

# Boxes of the painted rectangles of one Magic type in a written script.
proc painted {script type} {
    set boxes {}
    foreach line [split $script \n] {
        if {[lindex $line 0] eq "paint::rect" && [lindex $line 1] eq $type} {
            lappend boxes [lrange $line 2 5]
        }
    }
    return $boxes
}

# Gate type, W and L in grid steps from boxes in um.
proc sizes_of {type boxes} {
    set sizes {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lappend sizes [list $type [expr {round(($y2 - $y1) / 0.005)}] [expr {round(($x2 - $x1) / 0.005)}]]
    }
    return $sizes
}

set inv [retarget::run [case_path retarget_rrsrc__inv_1.mag]]
set nand [retarget::run [case_path retarget_rrsrc__nand2_1.mag]]

# READ
test retarget-read-1 {a garbled line is refused with its file and line} -body {
    retarget_error retarget_garbled.mag
} -match glob -result "*retarget_garbled.mag:27: expected 5 fields, found 4"

test retarget-read-2 {an empty file is refused with its file and line} -body {
    retarget_error retarget_empty.mag
} -match glob -result "*retarget_empty.mag:1: empty file, not a Magic layout"

test retarget-read-3 {a layout of another kit is refused} -body {
    retarget_error retarget_nokit.mag
} -match glob -result "*retarget_nokit.mag: technology 'nokit' is not sky130A"

test retarget-read-4 {a missing file is refused} -body {
    retarget_error retarget_missing.mag
} -match glob -result "*retarget_missing.mag: no such file"

test retarget-read-5 {ports keep direction, use and index} -body {
    set layout [retarget::read_mag [case_path retarget_rrsrc__inv_1.mag]]
    set ports {}
    foreach label [dict get $layout labels] {
        lappend ports [list [dict get $label text] [dict get $label index] [dict get $label class] [dict get $label use]]
    }
    lsort $ports
} -result {{A 1 input signal} {VGND 2 inout ground} {VNB 3 inout ground} {VPB 4 inout power} {VPWR 5 inout power} {Y 6 output signal}}

test retarget-read-6 {sticky flabel and rlabel lines, GDS properties and unused typed properties are read} -body {
    set layout [retarget::read_mag [case_path retarget_sticky_rrsrc__inv_1.mag]]
    set texts {}
    foreach label [dict get $layout labels] {
        lappend texts [dict get $label text]
    }
    list [lsort $texts] [dict get $layout properties GDS_FILE] [dict get $layout properties GDS_START] \
        [dict get $layout properties UNUSED_COUNT] [dict get $layout properties UNUSED_BOX]
} -result {{A VGND VNB VPB VPWR Y Y} rrsrc__inv_1.gds 114 3 {0 0 10 10}}

test retarget-read-7 {a sticky cell retargets as its non-sticky twin} -body {
    set sticky [retarget::run [case_path retarget_sticky_rrsrc__inv_1.mag]]
    expr {[lrange [split [dict get $sticky script] \n] 1 end] eq [lrange [split [dict get $inv script] \n] 1 end]
        && [dict get $sticky log] eq [dict get $inv log]}
} -result 1

test retarget-read-8 {a garbled sticky label line is refused with its file and line} -body {
    retarget_error retarget_garbled_label.mag
} -match glob -result "*retarget_garbled_label.mag:111: expected 13 fields, found 12"

test retarget-read-9 {a layer the retargeter cannot carry is refused by name} -body {
    set layout [retarget::read_mag [case_path retarget_rrsrc__inv_1.mag]]
    dict set layout rects xhrpoly {{10 10 50 50}}
    catch {retarget::model $layout} message
    set message
} -match glob -result "*retarget_rrsrc__inv_1.mag: layer 'xhrpoly' is not supported by the retargeter"

# CONTACTS
test retarget-cuts-1 {the kit's licon and mcon squares-grid rules are read} -body {
    set rules [retarget::cut_rules]
    list [dict get $rules CONT] [dict get $rules MCON]
} -result {{border 0 size 34 separation 34 grid 1} {border 0 size 34 separation 38 grid 1}}

test retarget-cuts-2 {one cut fills a 0.17 um area} -body {
    retarget::squares {10 20 44 54} [dict get [retarget::cut_rules] CONT]
} -result {{10 20 44 54}}

test retarget-cuts-3 {a 0.51 um licon area holds two cuts at the kit pitch} -body {
    retarget::squares {0 0 102 34} [dict get [retarget::cut_rules] CONT]
} -result {{0 0 34 34} {68 0 102 34}}

test retarget-cuts-4 {a 0.55 um mcon area holds two cuts, centred} -body {
    retarget::squares {0 0 110 34} [dict get [retarget::cut_rules] MCON]
} -result {{2 0 36 34} {74 0 108 34}}

test retarget-cuts-5 {every written cut is one 0.17 um square} -body {
    set bad {}
    foreach type {ndiffc pdiffc polycont viali} {
        foreach box [painted [dict get $inv script] $type] {
            lassign $box x1 y1 x2 y2
            if {abs($x2 - $x1 - 0.17) > 1e-9 || abs($y2 - $y1 - 0.17) > 1e-9} {
                lappend bad $box
            }
        }
    }
    set bad
} -result {}

# DEVICES
test retarget-devices-1 {inv_1 keeps the W and L of every device} -body {
    set source [retarget::device_sizes [retarget::model [retarget::read_mag [case_path retarget_rrsrc__inv_1.mag]]]]
    set written [lsort [concat \
        [sizes_of nmoslvt [painted [dict get $inv script] nmoslvt]] \
        [sizes_of pmoslvt [painted [dict get $inv script] pmoslvt]]]]
    expr {$source eq $written ? "equal" : "$source became $written"}
} -result equal

test retarget-devices-2 {nand2_1 keeps the W and L of every device} -body {
    set source [retarget::device_sizes [retarget::model [retarget::read_mag [case_path retarget_rrsrc__nand2_1.mag]]]]
    set written [lsort [concat \
        [sizes_of nmoslvt [painted [dict get $nand script] nmoslvt]] \
        [sizes_of pmoslvt [painted [dict get $nand script] pmoslvt]]]]
    expr {$source eq $written ? "equal" : "$source became $written"}
} -result equal

# PINS
test retarget-pins-1 {every pin lands 0.19 um square on a track crossing} -body {
    set bad {}
    foreach result [list $inv $nand] {
        foreach line [split [dict get $result script] \n] {
            if {[lindex $line 0] ne "paint::target_pin"} {
                continue
            }
            lassign [lrange $line 2 5] x1 y1 x2 y2
            set x [expr {round(($x1 + $x2) / 2 / 0.005)}]
            set y [expr {round(($y1 + $y2) / 2 / 0.005)}]
            if {($x - 46) % 92 != 0 || ($y - 34) % 68 != 0
                    || round(($x2 - $x1) / 0.005) != 38 || round(($y2 - $y1) / 0.005) != 38} {
                lappend bad [lindex $line 1]
            }
        }
    }
    set bad
} -result {}

test retarget-pins-2 {every signal pin of the source is written} -body {
    set names {}
    foreach line [split [dict get $nand script] \n] {
        if {[lindex $line 0] eq "paint::target_pin"} {
            lappend names [lindex $line 1]
        }
    }
    lsort $names
} -result {A B Y}

# CONSTRAINT GRAPH
test retarget-graph-1 {longest paths from the origin} -body {
    lindex [retarget::longest 4 {{0 1 5 a} {1 2 3 b} {0 2 10 c} {2 3 -4 d}}] 0
} -result {0 5 10 6}

test retarget-graph-2 {a positive cycle is refused with its rules} -body {
    catch {retarget::longest 3 {{0 1 5 place} {1 2 10 li.3} {2 1 -8 licon.1}} "test x"} message
    set message
} -result {positive cycle in the test x constraints, through li.3, licon.1}

test retarget-graph-4 {the error code of a positive cycle holds its nodes and rules} -body {
    catch {retarget::longest 3 {{0 1 5 place} {1 2 10 li.3} {2 1 -8 licon.1}} "test x"} - options
    set code [dict get $options -errorcode]
    list [lrange $code 0 1] [lsort -integer [lindex $code 2]] [lindex $code 3]
} -result {{RETARGET CYCLE} {1 2} {li.3 licon.1}}

test retarget-graph-3 {a zero-weight cycle is accepted} -body {
    lindex [retarget::longest 3 {{0 1 5 a} {1 2 10 b} {2 1 -10 c}}] 0
} -result {0 5 15}

# RULE AT ITS RELAXED VALUE
# Two li1 strips in an empty cell, so only their spacing can act.
proc two_strips {gap} {
    set left [list 100 300 140 400]
    set right [list [expr {140 + $gap}] 300 [expr {180 + $gap}] 400]
    set objects {}
    foreach box [list $left $right] {
        lappend objects [dict create layer li1 over {} role piece type locali box $box]
    }
    return [dict create name strips file strips width 276 height 816 objects $objects pins {}]
}

proc strip_gap {cell} {
    lassign [dict get [lindex [dict get $cell objects] 0] box] - - right_of_left
    lassign [dict get [lindex [dict get $cell objects] 1] box] left_of_right
    expr {$left_of_right - $right_of_left}
}

test retarget-relaxed-1 {li.3 exactly at its relaxed 0.19 um is left alone} -body {
    array set choices {}
    set cell [two_strips 38]
    set solved [retarget::margins $cell choices]
    list [retarget::violations $cell x choices] [expr {[dict get $solved objects] eq [dict get $cell objects]}]
} -result {{} 1}

test retarget-relaxed-2 {li.3 one grid step below its relaxed value is moved to it} -body {
    array set choices {}
    set cell [two_strips 37]
    set solved [retarget::margins $cell choices]
    list [retarget::violations $cell x choices] [strip_gap $solved] [retarget::violations $solved x choices]
} -result {li.3 38 {}}

# WRITE
test retarget-write-1 {the script names its generator and source on its first line} -body {
    lindex [split [dict get $inv script] \n] 0
} -match glob -result "# Generated by retarget/retarget.tcl from *retarget_rrsrc__inv_1.mag; do not edit."

test retarget-write-2 {every coordinate is on the 0.005 um grid} -body {
    set bad {}
    foreach line [split [dict get $nand script] \n] {
        if {[lindex $line 0] in {paint::rect paint::target_pin}} {
            foreach value [lrange $line 2 5] {
                if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
                    lappend bad $value
                }
            }
        }
    }
    set bad
} -result {}

test retarget-write-3 {the target has LVTN bands across both rails and no HVTP} -body {
    set script [dict get $inv script]
    list [regexp {paint::lvtn_bands \{\{-0.190 [0-9.]+\} \{[0-9.]+ 4.270\}\}} $script] [regexp -nocase hvtp $script]
} -result {1 0}

test retarget-write-4 {the cell width is whole sites, at least the source's} -body {
    regexp {paint::begin inv_1 ([0-9]+) target} [dict get $inv script] - sites
    expr {$sites >= 4}
} -result 1

# DOGBONE
# One nFET in an empty 2.3 um cell: its strip is W 0.52 um, too narrow for
# two cuts across, and its source, left of the gate, 0.305 um wide. The
# gate's left edge sets how far left the second cut must go to keep the
# relaxed poly.4, and the cell edge how far it may go: with the gate at
# x 0.530 um the widening ends at the relaxed difftap.3 / 2 from the edge.
# The poly runs from y 0.20 to 1.51 um, so no widening fits past its ends:
# below them the NSDM band's edge and above them the nwell are too near.
proc one_nfet {gate_x1 {nwell 1}} {
    set gate_x2 [expr {$gate_x1 + 80}]
    set cut_x2 [expr {$gate_x1 - 15}]
    set cut_x1 [expr {$cut_x2 - 34}]
    set strip_x1 [expr {$cut_x1 - 12}]
    set objects [list \
        [dict create layer diff over {nsdm} role piece type ndiff box [list $strip_x1 142 [expr {$gate_x2 + 61}] 246]] \
        [dict create layer poly over {} role piece type poly box [list $gate_x1 40 $gate_x2 302]] \
        [dict create layer poly over {diff nsdm lvtn} role gate type nmoslvt box [list $gate_x1 142 $gate_x2 246]] \
        [dict create layer licon over {diff nsdm} role cut type ndiffc box [list $cut_x1 175 $cut_x2 209]] \
        [dict create layer li1 over {} role piece type locali box [list [expr {$cut_x1 - 2}] 17 [expr {$cut_x2 + 2}] 237]] \
        [dict create layer li1 over {} role band type rail box {0 -21 460 21}] \
        [dict create layer met1 over {} role band type rail box {0 -48 460 48}] \
        [dict create layer nsdm over {} role band type NSDM box {0 -38 460 339}] \
        [dict create layer psdm over {} role band type PSDM box {0 407 460 854}]]
    if {$nwell} {
        lappend objects [dict create layer nwell over {} role band type nwell box {0 397 460 854}]
    }
    return [dict create name one_nfet width 460 height 816 objects $objects]
}

test retarget-dogbone-1 {a source too narrow for two cuts gets a dogbone with the gate where it was} -body {
    set cell [retarget::double_cuts [one_nfet 106]]
    list [lindex [dict get $cell contact_report] 0 0] [lindex [dict get $cell contact_report] 0 4] \
        [llength [boxes_of $cell cut licon]] [llength [boxes_of $cell piece diff]] [boxes_of $cell gate poly]
} -result {doubled dogbone 2 2 {{106 142 186 246}}}

test retarget-dogbone-2 {the widening keeps the relaxed poly.4 and difftap.3 / 2 to the cell edge} -body {
    set cell [retarget::double_cuts [one_nfet 106]]
    lassign [lindex [boxes_of $cell piece diff] end] x1 y1 x2 y2
    list $x1 [expr {106 - $x2}]
} -result {29 19}

test retarget-dogbone-3 {one grid step less room: the source stays single with the dogbone's reason} -body {
    set cell [retarget::double_cuts [one_nfet 105]]
    lassign [lindex [dict get $cell contact_report] 0] verdict - - - reason
    list $verdict $reason [llength [boxes_of $cell cut licon]] [llength [boxes_of $cell piece diff]]
} -match glob -result {single {*; dogbone: *} 1 1}

test retarget-dogbone-4 {a cell without its nwell band cannot place a dogbone} -body {
    retarget::double_cuts [one_nfet 106 0]
} -returnCodes error -result {no nwell band to place a dogbone against}

test retarget-joint-1 {a join along a shared edge exactly li.1 wide holds, one step narrower does not, a T always holds} -body {
    list [retarget::joint_ok {0 0 38 100} {0 100 100 200} 38] \
        [retarget::joint_ok {0 0 38 100} {1 100 100 200} 38] \
        [retarget::joint_ok {0 0 50 100} {12 100 100 200} 38] \
        [retarget::joint_ok {0 0 50 100} {13 100 100 200} 38]
} -result {1 0 1 0}

test retarget-joint-2 {a diagonal overlap is judged by its diagonal, in both orders} -body {
    list [retarget::joint_ok {0 0 50 100} {20 76 100 200} 38] [retarget::joint_ok {20 76 100 200} {0 0 50 100} 38] \
        [retarget::joint_ok {0 0 50 100} {20 80 100 200} 38] [retarget::joint_ok {20 80 100 200} {0 0 50 100} 38]
} -result {1 1 0 0}

# FILLER
# A filler has no diffusion, so its rails alone set the y map, and it carries
# the LVTN bands of its neighbours across the site it fills.
test retarget-filler-1 {a cell with no diffusion keeps one site and gets the rails and LVTN bands} -body {
    set script [dict get [retarget::run [case_path retarget_rrsrc__fill_1.mag]] script]
    list [regexp {paint::begin fill_1 1 target} $script] [regexp {paint::lvtn_bands \{\{-0.190 1.595\} \{2.035 4.270\}\}} $script] \
        [regexp {paint::rect (ndiff|pdiff|poly)} $script] [regexp {paint::finish \{VGND VNB VPB VPWR\} \{CORE SPACER\}} $script]
} -result {1 1 0 1}

test retarget-filler-2 {diffusion below the well alone is still refused} -body {
    set cell [dict create file half.mag height 544 objects [list \
        [dict create layer diff over {nsdm} role piece type ndiff box {27 74 65 178}]]]
    retarget::y_map $cell
} -returnCodes error -result {half.mag: the cell needs diffusion both below and inside the well to place its bands}

test retarget-filler-3 {the tap has diffusion, so it gets no LVTN band} -body {
    retarget::is_filler [dict create objects [list [dict create layer tap over {} role piece type psubdiff box {27 66 65 166}]]]
} -result 0

# The committed target scripts keep every diffusion half of the relaxed
# difftap.3 from the rails' edges too, where the mirrored row's may lie as
# near. An early buf_2 dogbone reached down to y 0.04 um.
test retarget-edges-1 {no diffusion of a committed rr12t script lies within difftap.3 / 2 of the top or bottom edge} -body {
    set half [expr {([retarget::relaxed_steps difftap.3] + 1) / 2 * 0.005}]
    set near {}
    foreach path [lsort [glob [file join $root cells rr12t *.tcl]]] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach box [concat [painted $text ndiff] [painted $text pdiff] [painted $text psubdiff] [painted $text nsubdiff]] {
            lassign $box x1 y1 x2 y2
            if {$y1 < $half - 1e-9 || $y2 > 4.08 - $half + 1e-9} {
                lappend near "[file tail $path] $box"
            }
        }
    }
    set near
} -result {}

# WIDENING
# Three objects in a two-site cell: a gate, an li1 strip and a cut.
proc three_objects {} {
    set objects [list \
        [dict create layer poly over {diff nsdm lvtn} role gate type nmoslvt box {40 100 70 200}] \
        [dict create layer li1 over {} role piece type locali box {20 300 150 340}] \
        [dict create layer licon over {poly} role cut type polycont box {100 300 134 334}] \
        [dict create layer li1 over {} role band type rail box {0 -21 184 21}]]
    return [dict create name three file three width 184 height 816 objects $objects \
        pins [list [dict create text A box {20 300 60 340}]]]
}

test retarget-widen-1 {no site goes in across a gate or a cut, or at the cell edges} -body {
    set cell [three_objects]
    lmap x {0 40 41 70 71 100 101 134 135 184} {retarget::line_ok $cell $x}
} -result {0 1 0 0 1 1 0 0 1 0}

test retarget-widen-2 {a site moves what lies at or past the line and stretches what lies across it} -body {
    set cell [retarget::insert_site [three_objects] 71]
    list [dict get $cell width] [lmap object [dict get $cell objects] {dict get $object box}]
} -result {276 {{40 100 70 200} {20 300 242 340} {192 300 226 334} {0 -21 276 21}}}

test retarget-widen-3 {a cycle through the origin spans its nodes and takes the free line nearest its middle; one of sizes alone has no line} -body {
    set cell [three_objects]
    list [retarget::cycle_span $cell x {0 3 6}] [retarget::cycle_span $cell x {4 3}] \
        [retarget::cycle_line $cell {1 70 150 {}}] [retarget::cycle_line $cell {0 70 150 {}}]
} -result {{1 20 134 {1 2}} {0 20 150 1} 100 {}}

test retarget-widen-6 {a cycle's site goes in a gap between its members before a line through one} -body {
    list [retarget::cycle_line [three_objects] {1 70 200 1}] [retarget::cycle_line [three_objects] {1 20 100 {0 1}}]
} -result {151 71}

test retarget-widen-4 {a y cycle stops the widening with the rules of the cycle} -body {
    set cell [three_objects]
    proc ::retarget::place_pins {cell} {
        return -code error -errorcode {RETARGET CYCLE y {1 0 40} {difftap.2 licon.2}} "positive cycle in the three y constraints, through difftap.2, licon.2"
    }
    array set choices {}
    catch {retarget::fit $cell choices} message
    set message
} -cleanup {
    source [file join $root retarget pins.tcl]
} -result {positive cycle in the three y constraints, through difftap.2, licon.2}

test retarget-widen-5 {a pin that no site lets land stops at the count, naming the pin} -body {
    set cell [three_objects]
    proc ::retarget::place_pins {cell} {
        return -code error -errorcode {RETARGET PIN A 1} "three: pin A has no free track crossing"
    }
    array set choices {}
    catch {retarget::fit $cell choices} message
    set message
} -cleanup {
    source [file join $root retarget pins.tcl]
} -result "three: pin A has no free track crossing, with $retarget::most_added_sites sites added already, the most for one cell"

# A pad 8 steps off the landings on both sides was refused before the
# bridge could close the notch.
test retarget-pins-3 {a landing just off its strip lands with a bridge that closes the notch} -body {
    set objects [list [dict create layer li1 over {} role piece type locali box {165 300 203 420}]]
    set cell [dict create name off file off width 368 height 816 objects $objects \
        pins [list [dict create text A box {165 300 203 420} anchor 0]]]
    set placed [retarget::place_pins $cell]
    list [dict get $placed pin_report] [lmap object [lrange [dict get $placed objects] 1 end] {
        list [dict get $object role] [dict get $object box]}]
} -result {{{A bridged {0.595 1.775 0.785 1.965}}} {{landing {119 355 157 393}} {bridge {157 355 203 393}}}}

# A met1 strip from an mcon up to the VPWR rail lost its joint in the
# linear stretch of the gap below the rail, and the target's VPWR split.
test retarget-stretch-1 {a met1 edge on a rail's inner edge lands on the target rail's inner edge} -body {
    set objects [list \
        [dict create layer diff over {nsdm} role piece type ndiff box {60 74 140 158}] \
        [dict create layer diff over {psdm} role piece type pdiff box {60 312 140 396}] \
        [dict create layer met1 over {} role piece type metal1 box {80 333 126 496}] \
        [dict create layer met1 over {} role piece type metal1 box {80 48 126 100}]]
    set cell [dict create file rail.mag width 184 height 544 objects $objects pins {} implants {NSDM {} PSDM {}}]
    set stretched [retarget::stretch $cell]
    lassign [lmap object [lrange [dict get $stretched objects] 2 3] {dict get $object box}] top bottom
    list [lindex $top 3] [expr {[lindex $top 1] < 768}] [lindex $bottom 1] [expr {[lindex $bottom 3] > 48}]
} -result {768 1 48 1}

test retarget-stretch-2 {the y solve holds a met1 edge on either rail's inner edge} -body {
    set objects [list \
        [dict create layer met1 over {} role piece type metal1 box {80 600 126 768}] \
        [dict create layer met1 over {} role piece type metal1 box {80 48 126 200}]]
    set cell [dict create name rail width 184 height 816 objects $objects]
    array set choices {}
    set held {}
    foreach edge [retarget::constraints $cell y box choices] {
        lassign $edge from to weight label
        if {$to == 0 && [string match "fixed *" $label]} {
            lappend held $from
        }
    }
    lsort -integer $held
} -result {2 3}
