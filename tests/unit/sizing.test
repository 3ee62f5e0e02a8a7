source [file join $root sizing study.tcl]

namespace eval sizing_test {}

proc sizing_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# A candidate that meets the rule, with the figures given replacing its own.
proc sizing_test::candidate {args} {
    set candidate {
        pmos_l 1.0 nmos_l 0.5 fingers 1 sites 7
        rows {n {VGND B - A Y} p {VPWR A Y B VPWR}}
        ratios {tt {low {state a1b1 ratio 140} high {state a0b1 ratio 19547}}
                ss {low {state a1b1 ratio 1464} high {state a0b1 ratio 4087}}}
        mc {tt {failures 0 margin {state a1b1 level low sigma 2.9}}
            ss {failures 0 margin {state a0b1 level high sigma 7.8}}}
        supply {all {status found supply 0.36 corners fs}}
    }
    foreach {path value} $args {
        dict set candidate {*}$path $value
    }
    return $candidate
}

proc sizing_test::point {candidate} {
    if {![llength $candidate]} {
        return none
    }
    return [list [dict get $candidate pmos_l] [dict get $candidate nmos_l] [dict get $candidate fingers]]
}

proc sizing_test::case {name} {
    return [file join $::root tests cases $name]
}

# DRAWING
test sizing-drawable-1 {a second finger that interleaves the inputs is not drawn} -body {
    list [sizing::drawable [sizing_test::candidate]] \
        [sizing::drawable [sizing_test::candidate rows {n {VGND B - A Y A - B VGND} p {VPWR A Y B VPWR}}]] \
        [sizing::drawable [sizing_test::candidate rows {n {VGND A - A Y A - A VGND} p {VPWR A Y}}]]
} -result {1 0 1}

test sizing-drawable-2 {an undrawable candidate does not meet the rule, however good its figures} -body {
    sizing::meets [sizing_test::candidate rows {n {VGND B - A Y A - B VGND} p {VPWR A Y B VPWR}}] 50
} -result 0

# CHOICE
test sizing-choose-1 {the least area wins when it comes last} -body {
    set large [sizing_test::candidate]
    set small [sizing_test::candidate pmos_l 0.8 sites 6]
    sizing_test::point [sizing::choose [list $large $small] 50]
} -result {0.8 0.5 1}

test sizing-choose-2 {the least area wins when it comes first} -body {
    set large [sizing_test::candidate]
    set small [sizing_test::candidate pmos_l 0.8 sites 6]
    sizing_test::point [sizing::choose [list $small $large] 50]
} -result {0.8 0.5 1}

test sizing-choose-3 {a ratio of exactly 50 meets the rule} -body {
    set large [sizing_test::candidate]
    set small [sizing_test::candidate pmos_l 0.7 sites 6 {ratios tt low ratio} 50]
    sizing_test::point [sizing::choose [list $large $small] 50]
} -result {0.7 0.5 1}

test sizing-choose-4 {a ratio just below 50 does not} -body {
    set large [sizing_test::candidate]
    set small [sizing_test::candidate pmos_l 0.7 sites 6 {ratios ss high ratio} 49.999]
    sizing_test::point [sizing::choose [list $large $small] 50]
} -result {1.0 0.5 1}

test sizing-choose-5 {one mismatch failure refuses a candidate} -body {
    set large [sizing_test::candidate]
    set small [sizing_test::candidate pmos_l 0.9 sites 6 {mc ss failures} 1]
    sizing_test::point [sizing::choose [list $small $large] 50]
} -result {1.0 0.5 1}

test sizing-choose-6 {on a tie of area the lower all-corner supply wins, in both orders} -body {
    set high [sizing_test::candidate pmos_l 0.9 {supply all supply} 0.37]
    set low [sizing_test::candidate nmos_l 0.35 fingers 2 {supply all supply} 0.345]
    list [sizing_test::point [sizing::choose [list $high $low] 50]] \
        [sizing_test::point [sizing::choose [list $low $high] 50]]
} -result {{1.0 0.35 2} {1.0 0.35 2}}

test sizing-choose-7 {a supply that never works ranks behind one that does} -body {
    set never [sizing_test::candidate {supply all} {status never supply {} corners fs}]
    set found [sizing_test::candidate pmos_l 0.9]
    sizing_test::point [sizing::choose [list $never $found] 50]
} -result {0.9 0.5 1}

test sizing-choose-8 {no candidate that meets the rule gives none} -body {
    sizing_test::point [sizing::choose [list [sizing_test::candidate {ratios tt low ratio} 27]] 50]
} -result none

test sizing-choose-9 {an empty table fails} -body {
    sizing_test::failure {sizing::choose {} 50}
} -result {no candidates to choose from}

test sizing-choose-10 {a garbled ratio fails with its candidate} -body {
    sizing_test::failure {sizing::choose [list [sizing_test::candidate {ratios tt low ratio} 1o4]] 50}
} -result {candidate pMOS L 1.0, nMOS L 0.5, fingers 1 has a garbled ratios.tt.low.ratio: '1o4'}

test sizing-choose-11 {a missing failure count fails with its candidate} -body {
    set candidate [sizing_test::candidate]
    dict unset candidate mc ss failures
    sizing_test::failure {sizing::choose [list $candidate] 50}
} -result {candidate pMOS L 1.0, nMOS L 0.5, fingers 1 has no mc.ss.failures}

test sizing-choose-12 {a table that is not a list of candidates fails} -body {
    sizing_test::failure {sizing::choose {{pmos_l 1.0 nmos_l}} 50}
} -result {candidate 'pmos_l 1.0 nmos_l' is not a table of figures}

test sizing-load-1 {a garbled result file fails with its path} -body {
    set path [sizing_test::case sizing_garbled.tcl]
    string equal [sizing_test::failure {sizing::load $path}] \
        "result $path: candidate pMOS L 0.6, nMOS L 0.5, fingers 1 has a width of 5.5 sites, not a whole number"
} -result 1

test sizing-load-2 {a result file with no candidates fails} -body {
    set path [sizing_test::case sizing_empty.tcl]
    string equal [sizing_test::failure {sizing::load $path}] "result $path holds no candidates"
} -result 1

# NEIGHBOURS
test sizing-neighbours-1 {the neighbours are the next pMOS lengths of the column} -body {
    set column {}
    foreach length {0.8 0.5 1.0 0.6 0.9 0.7} {
        lappend column [sizing_test::candidate pmos_l $length]
    }
    lappend column [sizing_test::candidate pmos_l 0.6 fingers 2]
    lmap candidate [sizing::neighbours $column [sizing_test::candidate pmos_l 0.7]] {dict get $candidate pmos_l}
} -result {0.6 0.8}

test sizing-neighbours-2 {at the end of the range the two nearest on one side} -body {
    set column {}
    foreach length {0.5 0.6 0.7} {
        lappend column [sizing_test::candidate pmos_l $length]
    }
    list [lmap candidate [sizing::neighbours $column [sizing_test::candidate pmos_l 0.5]] {dict get $candidate pmos_l}] \
        [lmap candidate [sizing::neighbours $column [sizing_test::candidate pmos_l 0.7]] {dict get $candidate pmos_l}]
} -result {{0.6 0.7} {0.6 0.5}}

# MISMATCH SPREAD
test sizing-spread-1 {failures and the margin in sigma against a hand calculation} -body {
    set drawn {}
    foreach low {100 1000 40} high {5000 5000 6000} {
        lappend drawn [dict create low [list s1 $low] high [list s0 $high]]
    }
    set found [sizing::spread $drawn 50]
    # log10 of 100, 1000 and 40: mean 2.2007, deviation 0.7203, so
    # (2.2007 - 1.6990) / 0.7203 = 0.697
    list [dict get $found failures] [dict get $found margin state] [format %.3f [dict get $found margin sigma]] \
        [dict get $found least ratio]
} -result {1 s1 0.697 40}

test sizing-spread-2 {samples that do not differ fail} -body {
    sizing_test::failure {sizing::spread [lrepeat 3 {low {s1 100} high {s0 5000}}] 50}
} -result {every sample gives the same low-level ratio in state s1, so the samples do not differ}

# ROWS
test sizing-rows-1 {today's sizes give today's widths in sites} -body {
    lmap cell [sizing::cells] {
        set start [dict get $sizing::today $cell]
        dict get [sizing::width $cell [dict get $start pmos_l] [dict get $start nmos_l] [dict get $start fingers]] sites
    }
} -result {4 7 7 10 10}

test sizing-rows-2 {the row edge rule is the end contact with its diffusion margin} -body {
    dict get [sizing::drawing] edge
} -result 0.4

test sizing-rows-3 {every row pair gives the cell's function in every state} -body {
    set wrong {}
    foreach cell [sizing::cells] {
        set spec [cells::get $cell]
        foreach fingers {1 2} {
            foreach state [logic::states [dict get $spec inputs]] {
                if {[sizing::switch_level $cell $fingers $state] != [logic::evaluate [lindex [dict get $spec function] 1] $state]} {
                    lappend wrong "$cell $fingers [logic::when $state]"
                }
            }
        }
    }
    set wrong
} -result {}

test sizing-rows-4 {a pull-up in series where it must be parallel leaves Y floating} -setup {
    set saved $sizing::rows
    dict set sizing::rows rrsrc__nand2_1 p {VPWR A - B Y}
} -body {
    sizing_test::failure {sizing::switch_level rrsrc__nand2_1 1 {A 0 B 1}}
} -cleanup {
    set sizing::rows $saved
} -result {rrsrc__nand2_1 with finger count 1 in state !A&B: Y is floating}

test sizing-rows-5 {a gate that is not an input fails} -setup {
    set saved $sizing::rows
    dict set sizing::rows rrsrc__inv_1 p {VPWR B Y}
} -body {
    sizing_test::failure {sizing::row rrsrc__inv_1 p 1}
} -cleanup {
    set sizing::rows $saved
} -result {rrsrc__inv_1 p row: gate 'B' is not an input of the cell}

test sizing-rows-6 {junctions of nand2_1 as Magic extracts its areas} -body {
    lmap device [sizing::devices [sizing::row rrsrc__nand2_1 p 1] p 0.42] {
        lmap value [lrange $device 4 end] {format %.4f $value}
    }
} -result {{0.0588 0.1113 0.2800 0.9500} {0.1113 0.0588 0.9500 0.2800}}

test sizing-rows-7 {two fingers of a stack keep their own series nodes} -body {
    lmap device [sizing::devices [sizing::row rrsrc__inv_1 n 2] n 0.52] {lrange $device 0 3}
} -result {{XMN0 n1 A VGND} {XMN1 Y A n1} {XMN2 n2 A Y} {XMN3 VGND A n2}}

# GRID
test sizing-grid-1 {the grid has 48 candidates a cell, a column at today's sizes of inv_1 and nor2_1, and pMOS L 1.2 for aoi21_1 and oai21_1} -body {
    set count 0
    foreach column [sizing::columns] {
        incr count [llength [dict get $column pmos]]
    }
    set count
} -result 268

test sizing-grid-2 {a result path off the grid fails} -body {
    sizing_test::failure {sizing::column_of build/sizing/rrsrc__inv_1/n0.45_f1.tcl}
} -result {rrsrc__inv_1 with nMOS L 0.45 and finger count 1 is not a column of the grid}
