# Report of the sizing study and the figures of the chosen points.

namespace eval sizing {
    variable report_columns {
        cell role pmos_l nmos_l fingers sites span_um n_row p_row
        low_tt high_tt low_ss high_ss failures_tt failures_ss margin_tt_sigma margin_ss_sigma
        supply_mv supply_corners delay_rise_ns delay_fall_ns leakage_pw
    }
}

# FORMATS
proc sizing::ratio_text {value} {
    return [format [expr {$value < 10 ? "%.1f" : "%.0f"}] $value]
}

proc sizing::supply_text {candidate} {
    set all [field $candidate {supply all}]
    switch -- [dict get $all status] {
        never {return "above [expr {round($supply::highest * 1000)}]"}
        nonmonotonic {set note ", non-monotonic"}
        default {set note ""}
    }
    return "[expr {round([dict get $all supply] * 1000)}] ([join [dict get $all corners] {, }]$note)"
}

proc sizing::delay_text {candidate} {
    if {![dict exists $candidate delay]} {
        return "not functional"
    }
    set delay [dict get $candidate delay]
    set edge [expr {[dict get $delay rise] >= [dict get $delay fall] ? "rise" : "fall"}]
    return "[format %.0f [dict get $delay $edge]] ($edge)"
}

proc sizing::same_point {a b} {
    foreach key {pmos_l nmos_l fingers} {
        if {[dict get $a $key] != [dict get $b $key]} {
            return 0
        }
    }
    return 1
}

proc sizing::roles {candidate chosen neighbours start} {
    set roles {}
    if {[llength $chosen] && [same_point $candidate $chosen]} {
        lappend roles chosen
    }
    foreach neighbour $neighbours {
        if {[same_point $candidate $neighbour]} {
            lappend roles neighbour
        }
    }
    if {[same_point $candidate $start]} {
        lappend roles today
    }
    return $roles
}

proc sizing::misses {candidate rule} {
    set found {}
    foreach process {tt ss} {
        foreach level {low high} {
            set ratio [dict get $candidate ratios $process $level ratio]
            if {$ratio < $rule} {
                lappend found "a $level-level ratio of [ratio_text $ratio] at $process"
            }
        }
        set failures [dict get $candidate mc $process failures]
        if {$failures > 0} {
            lappend found "$failures failing sample[expr {$failures > 1 ? "s" : ""}] at $process"
        }
    }
    return [join $found {, }]
}

proc sizing::today_text {start chosen rule} {
    set sites [dict get $start sites]
    if {![llength $chosen]} {
        return "no candidate meets the rule; today's sizes take $sites sites."
    }
    set least [dict get $chosen sites]
    if {[same_point $start $chosen]} {
        return "today's sizes are the chosen point, of the least area ($sites sites)."
    }
    if {![meets $start $rule]} {
        set where [expr {$sites == $least ? "are of the least area ($sites sites)" : "take $sites sites against $least"}]
        return "today's sizes $where but miss the rule with [misses $start $rule]."
    }
    if {$sites > $least} {
        return "today's sizes meet the rule but take $sites sites against $least."
    }
    if {[all_corners $start] != [all_corners $chosen]} {
        return "today's sizes meet the rule at the same $sites sites; the chosen point wins on the all-corner supply, [expr {round([all_corners $chosen] * 1000)}] against [expr {round([all_corners $start] * 1000)}] mV."
    }
    return "today's sizes meet the rule at the same $sites sites and the same all-corner supply; the chosen point wins on the worst margin, [format %.2f [worst_margin $chosen]] against [format %.2f [worst_margin $start]] sigma."
}

# TABLES
proc sizing::cell_table {candidates chosen neighbours start rule} {
    set lines [list \
        "| pMOS L | nMOS L | Fingers | Sites | Low tt | High tt | Low ss | High ss | Fails tt | Fails ss | Margin tt (sigma) | Margin ss (sigma) | All corners (mV) | Delay (ns) | Leakage (pW) | Meets | Role |" \
        "| ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |"]
    set ordered [lsort -command {apply {{a b} {
        foreach key {fingers nmos_l pmos_l} {
            if {[dict get $a $key] != [dict get $b $key]} {
                return [expr {[dict get $a $key] < [dict get $b $key] ? -1 : 1}]
            }
        }
        return 0
    }}} $candidates]
    foreach candidate $ordered {
        set row [list [dict get $candidate pmos_l] [dict get $candidate nmos_l] [dict get $candidate fingers] [dict get $candidate sites]]
        foreach process {tt ss} {
            foreach level {low high} {
                lappend row [ratio_text [dict get $candidate ratios $process $level ratio]]
            }
        }
        foreach process {tt ss} {
            lappend row [dict get $candidate mc $process failures]
        }
        foreach process {tt ss} {
            lappend row [format %.2f [dict get $candidate mc $process margin sigma]]
        }
        lappend row [supply_text $candidate] [delay_text $candidate] \
            [format %.2f [expr {[dict get $candidate leakage] * 1000.0}]] \
            [expr {[meets $candidate $rule] ? "yes" : ([drawable $candidate] ? "no" : "not drawable")}]
        set roles [roles $candidate $chosen $neighbours $start]
        if {"chosen" in $roles} {
            set row [lmap value $row {string cat ** $value **}]
        }
        lappend row [join $roles {, }]
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc sizing::rows_text {cell} {
    set lines {}
    lappend lines "- pull-up: `[row $cell p 1]`"
    foreach fingers $sizing::finger_counts {
        lappend lines "- pull-down, $fingers finger[expr {$fingers > 1 ? "s" : ""}]: `[row $cell n $fingers]`"
    }
    return $lines
}

proc sizing::csv_row {values} {
    return [join [lmap value $values {expr {[regexp {[ ,"]} $value] ? "\"[string map {\" \"\"} $value]\"" : $value}}] ,]
}

proc sizing::csv_entry {candidate role} {
    set all [dict get $candidate supply all]
    set values [list [dict get $candidate cell] $role [dict get $candidate pmos_l] [dict get $candidate nmos_l] \
        [dict get $candidate fingers] [dict get $candidate sites] [dict get $candidate span] \
        [dict get $candidate rows n] [dict get $candidate rows p]]
    foreach process {tt ss} {
        foreach level {low high} {
            lappend values [format %.4g [dict get $candidate ratios $process $level ratio]]
        }
    }
    foreach process {tt ss} {
        lappend values [dict get $candidate mc $process failures]
    }
    foreach process {tt ss} {
        lappend values [format %.3f [dict get $candidate mc $process margin sigma]]
    }
    if {[dict get $all status] eq "never"} {
        lappend values "" never
    } else {
        lappend values [expr {round([dict get $all supply] * 1000)}] [join [dict get $all corners] " "]
    }
    if {[dict exists $candidate delay]} {
        lappend values [format %.1f [dict get $candidate delay rise]] [format %.1f [dict get $candidate delay fall]]
    } else {
        lappend values "" ""
    }
    lappend values [format %.3f [expr {[dict get $candidate leakage] * 1000.0}]]
    return [csv_row $values]
}

# DRAWN POINTS
proc sizing::pair {estimate point path format} {
    return "[format $format [dict get $estimate {*}$path]] / [format $format [dict get $point {*}$path]]"
}

# The drawn points are chosen again on their extracted figures, by the same
# rule with the drawn width.
proc sizing::drawn_section {drawn cells rule} {
    if {![llength $drawn]} {
        return {}
    }
    set lines [list "## Drawn and extracted" "" \
        "Each cell's chosen point and its neighbours were painted by the cell's own script at those lengths (\`tclsh sizing/drawn.tcl run\`), extracted by \`signoff extract\` and measured again by the same benches on the extracted netlist. The figures after the slash are the extracted ones, those before it the schematic estimate. The final choice applies the rule again to the extracted figures and the drawn width." "" \
        "| Cell | pMOS L | nMOS L | Sites, estimate / drawn | Low tt | Low ss | High tt | High ss | Fails tt, ss | Margin (sigma) | All corners (mV) | Delay (ns) | Leakage (pW) | Meets | Final |" \
        "| --- | ---: | ---: | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    set finals {}
    foreach cell [sizing::cells] {
        set points [lmap candidate $drawn {expr {[dict get $candidate cell] eq $cell ? $candidate : [continue]}}]
        if {![llength $points]} {
            continue
        }
        set final {}
        foreach point $points {
            set measured [dict replace $point sites [dict get $point drawn_sites]]
            if {[meets $measured $rule] && ($final eq "" || [better $measured $final])} {
                set final $measured
            }
        }
        if {[llength $final]} {
            lappend finals "- $cell is drawn at pMOS L [dict get $final pmos_l] um and nMOS L [dict get $final nmos_l] um, [dict get $final sites] sites."
        } else {
            lappend finals "- $cell: no drawn point meets the rule."
        }
        foreach point [lsort -command {apply {{a b} {expr {[dict get $a pmos_l] < [dict get $b pmos_l] ? -1 : 1}}}} $points] {
            set estimate {}
            foreach candidate [dict get $cells $cell] {
                if {[same_point $candidate $point]} {
                    set estimate $candidate
                }
            }
            if {$estimate eq ""} {
                error "drawn point [label $point] of $cell is not a candidate of the study"
            }
            set measured [dict replace $point sites [dict get $point drawn_sites]]
            lappend lines "| $cell | [dict get $point pmos_l] | [dict get $point nmos_l] | [dict get $estimate sites] / [dict get $point drawn_sites] |\
                [pair $estimate $point {ratios tt low ratio} %.0f] | [pair $estimate $point {ratios ss low ratio} %.0f] |\
                [pair $estimate $point {ratios tt high ratio} %.0f] | [pair $estimate $point {ratios ss high ratio} %.0f] |\
                [dict get $estimate mc tt failures], [dict get $estimate mc ss failures] / [dict get $point mc tt failures], [dict get $point mc ss failures] |\
                [format %.2f [worst_margin $estimate]] / [format %.2f [worst_margin $point]] |\
                [supply_text $estimate] / [supply_text $point] | [delay_text $estimate] / [delay_text $point] |\
                [format %.2f [expr {[dict get $estimate leakage] * 1000.0}]] / [format %.2f [expr {[dict get $point leakage] * 1000.0}]] |\
                [expr {[meets $measured $rule] ? "yes" : "no"}] | [expr {[llength $final] && [same_point $final $point] ? "chosen" : ""}] |"
        }
    }
    lappend lines "" "The cells are drawn at these points:" "" {*}$finals "" \
        "At the same seeds the schematic and the extracted netlist of a point can give different failure counts, where the worst margin is near 2.5 to 3 sigma: a count of 50 samples decides such a point by chance, so the final choice rests on the extracted figures of the drawn cell."
    return [concat $lines [list ""]]
}

# REPORT
proc sizing::report {out table paths} {
    variable today
    variable report_columns
    set results {}
    set drawn {}
    foreach path [lsort $paths] {
        set result [load $path]
        if {[dict get $result column] eq "drawn"} {
            lappend drawn {*}[dict get $result candidates]
        } else {
            lappend results $result
        }
    }
    if {![llength $results]} {
        error "no results to report"
    }
    set first [lindex $results 0]
    measure::agree $results {samples seed rule supply temp coefficients}
    set wanted [lmap column [columns] {name $column}]
    set present [lmap result $results {dict get $result column}]
    foreach name $wanted {
        if {$name ni $present} {
            error "no result for column $name"
        }
    }
    foreach name $present {
        if {$name ni $wanted} {
            error "result for $name is not a column of the grid"
        }
    }
    set cells {}
    foreach result $results {
        foreach candidate [dict get $result candidates] {
            dict lappend cells [dict get $candidate cell] $candidate
        }
    }
    set sources [provenance::sources $results]
    set samples [dict get $first samples]
    set seed [dict get $first seed]
    set rule [dict get $first rule]
    set count 0
    dict for {cell candidates} $cells {
        incr count [llength $candidates]
    }

    set summary [list \
        "| Cell | Today | Sites today | Chosen | Sites | Low tt | Low ss | Fails tt, ss | Margin (sigma) | All corners (mV) | Delay (ns) | Leakage (pW) |" \
        "| --- | --- | ---: | --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | ---: |"]
    set sections {}
    set csv [list [csv_row $report_columns]]
    set notes {}
    set unmet {}
    foreach cell [sizing::cells] {
        set candidates [dict get $cells $cell]
        set chosen [choose $candidates $rule]
        set neighbours [expr {[llength $chosen] ? [neighbours $candidates $chosen] : {}}]
        set start {}
        foreach candidate $candidates {
            if {[same_point $candidate [dict get $today $cell]]} {
                set start $candidate
            }
        }
        if {$start eq ""} {
            error "no candidate of $cell at its starting sizes"
        }
        set start_text "pMOS L [dict get $start pmos_l], nMOS L [dict get $start nmos_l], [dict get $start fingers] finger"
        if {[llength $chosen]} {
            set chosen_text "pMOS L [dict get $chosen pmos_l], nMOS L [dict get $chosen nmos_l], [dict get $chosen fingers] finger[expr {[dict get $chosen fingers] > 1 ? "s" : ""}]"
            lappend summary "| $cell | $start_text | [dict get $start sites] | $chosen_text | [dict get $chosen sites] |\
                [ratio_text [dict get $chosen ratios tt low ratio]] | [ratio_text [dict get $chosen ratios ss low ratio]] |\
                [dict get $chosen mc tt failures], [dict get $chosen mc ss failures] | [format %.2f [worst_margin $chosen]] |\
                [supply_text $chosen] | [delay_text $chosen] | [format %.2f [expr {[dict get $chosen leakage] * 1000.0}]] |"
            lappend csv [csv_entry $chosen chosen]
            foreach neighbour $neighbours {
                lappend csv [csv_entry $neighbour neighbour]
            }
        } else {
            lappend summary "| $cell | $start_text | [dict get $start sites] | none meets the rule | | | | | | | | |"
            lappend unmet $cell
        }
        lappend csv [csv_entry $start today]
        lappend notes "- $cell: [today_text $start $chosen $rule]"
        set meeting [llength [lmap candidate $candidates {expr {[meets $candidate $rule] ? 1 : [continue]}}]]
        lappend sections "### $cell" "" \
            "[llength $candidates] candidates, of which $meeting meet the rule. Rows from the left cell edge (a net is a contact, - a node between gates in series with no contact, a pin a gate):" "" \
            {*}[rows_text $cell] "" [cell_table $candidates $chosen $neighbours $start $rule] ""
    }

    set grid "pMOS L [join $sizing::pmos_lengths {, }] um"
    if {[dict size $sizing::longer]} {
        dict for {cell extra} $sizing::longer {
            append grid " (and [join $extra {, }] um for $cell)"
        }
    }
    set drawing [drawing]
    set two_fingers [lmap cell [sizing::cells] {
        expr {[drawable [dict create rows [dict create n [row $cell n 2]]]] ? $cell : [continue]}
    }]
    if {[llength $unmet]} {
        set longer_text "No candidate of [join $unmet {, }] meets the rule."
    } elseif {![dict size $sizing::longer]} {
        set longer_text "No cell needed a pMOS L of 1.2 um, since each meets the rule at 1.0 um or shorter."
    } else {
        set longer_text ""
    }
    set text [list \
        "<!-- Generated by sizing/study.tcl; do not edit. -->" \
        "# Sizing study of the logic cells" \
        "" \
        "We size the five rrsrc logic cells for the ratio rule at the low supply: at [format %.2f $sizing::supply] V, $sizing::temp C, at tt and ss, both Ion,n / Ioff,p and Ion,p / Ioff,n of the worst input state must be at least $rule. Each candidate is a schematic netlist written by the study with the cell's topology and the candidate's sizes, so the figures here are pre-layout. The chosen point and its neighbours are to be drawn, and their figures are then taken again from the extracted cells." \
        "" \
        "The make target sizing runs `tclsh sizing/study.tcl run build/benches/ratio.sp RESULT` once per column of the grid (a cell, an nMOS length and a finger count over every pMOS length) and then `tclsh sizing/study.tcl report [provenance::shown_path $supply::root $out] [provenance::shown_path $supply::root $table] RESULT...`, which also writes the figures of the chosen points, their neighbours and today's sizes to [provenance::shown_path $supply::root $table]. The results were computed at [join $sources { and at }]." \
        "" \
        "## Method" \
        "" \
        "- The grid is $grid by nMOS L [join $sizing::nmos_lengths {, }] um by [join $sizing::finger_counts { or }] nMOS fingers, with pMOS W $sizing::pmos_w um in one finger and nMOS W $sizing::nmos_w um per finger. The starting nMOS L of inv_1 and nor2_1, 0.4 um, is off the grid, so each of them has a column of its own at that length (one finger, every pMOS L), which makes $count candidates. A finger is a parallel copy of a device, or of the whole series stack where devices are in series. $longer_text" \
        "- The width is estimated from the rows of devices below. A row's gate span is the sum of its gate lengths plus [dict get $drawing gap] um between two gates with no contact and [dict get $drawing contacted] um with a contact between them. The cell is the wider row's span plus [dict get $drawing edge] um on each side, rounded up to whole [dict get $drawing site] um sites. This gives today's widths of 4, 7, 7, 10 and 10 sites." \
        "- Each device gets ad, as, pd and ps from the same rows: an end contact region is [dict get $drawing end] um by W, a contact between two gates [dict get $drawing contacted] um by W and a node with no contact [dict get $drawing gap] um by W. A region between two gates is split equally between them. The perimeter is the region's outline without the gate edges; Magic's extraction includes the gate edge, so its pd and ps are larger by W (by W / 2 on a shared region)." \
        "- The ratios are those of the project's bench (benches/ratio_deck.tcl): two copies of the cell per input state, the output held at the supply and at ground, at an operating point with `.option gmin=1e-15`. The other cells of the bench are replaced by two 1 GOhm resistors each, so that the study simulates only the cell under test. The low-level ratio (Ion,n / Ioff,p) is the smallest over the states with a low output, the high-level ratio (Ion,p / Ioff,n) over the states with a high output." \
        "- The kit's combined library has mismatch sections for tt, ss, ff, sf, fs, ll, hh, hl and lh (tt_mm, ss_mm and so on), each with MC_MM_SWITCH=1. We use tt_mm and ss_mm. The nominal ratios come from the same sessions with the switch set to 0 through alterparam; tests/built/sizing.test checks that this gives the ratios of the tt section. The kit gives a delvto mismatch coefficient of [mc::coefficient_text [dict get $first coefficients]]." \
        "- Mismatch: $samples samples per candidate at each of tt and ss, seeds $seed to [expr {$seed + $samples - 1}], drawn with mc::draw of vddmin/mc.tcl, and every candidate uses the same seeds. We ran $samples and not 100 samples because every draw reparses each device of the bench (about 6 ms a device), so 100 samples would make `make -j8 sizing` take about an hour. A sample fails when either ratio of any input state is below $rule. The margin in sigma is, for each state and its ratio, (mean of log10 ratio - log10 $rule) / standard deviation of log10 ratio over the samples, and the tables give the smallest. The bench has its own copy of the cell for each state and output level, so a sample is a set of independently drawn cells rather than one cell in every state." \
        "- The supply that works at all five corners is the search of vddmin/supply.tcl (the static level check of char::levels from [expr {round($supply::lowest * 1000)}] mV up in [expr {round($supply::step * 1000)}] mV steps, confirmed over $supply::confirm further steps) on the candidate's netlist at tt, ss, ff, sf and fs, $sizing::temp C; the table gives the largest and the corner that sets it." \
        "- Delay is the slower of rise and fall from the first input (A or A1) to Y at $sizing::slew ns input slew and $sizing::load pF load, the kit comparison's point, measured by char::point at tt_025C_0v30 with the slowest side state; leakage is the mean over input states of the static supply current times the supply at tt_025C_0v30." \
        "- One ngspice process with one thread runs each corner or mismatch section of a column. It loads the models once and resizes the cell with alterparam and a reload of the circuit, and each resize reads the lengths back." \
        "" \
        "## Choice rule" \
        "" \
        "Of the candidates that can be drawn and meet the ratio rule (both ratios at least $rule) at tt and at ss and have no mismatch failure in the study's samples at either, we choose the one of least area. A candidate can be drawn when the nFETs of each input sit side by side in its row, because one poly layer joins them to their pFET; a second finger of a series stack interleaves the inputs (nand2_1: VGND B - A Y A - B VGND), so of the two-finger rows only those of [join $two_fingers { and }] can be drawn. On a tie of area, the lower supply that works at all five corners wins, because that is the shuttle's yield. On a tie of both, the larger worst margin in sigma wins. The neighbours are the candidates next to the chosen one in pMOS L at the same nMOS L and finger count (the two nearest on one side where the chosen one ends the range)." \
        "" \
        "## Results" \
        "" \
        "Chosen points beside today's sizes (low-level ratios, the one at risk; the margin is the smaller of tt and ss):" \
        "" \
        {*}$summary \
        "" \
    ]
    lappend text "Today's sizes against the chosen point:" "" {*}$notes ""
    lappend text {*}[drawn_section $drawn $cells $rule]
    lappend text {*}$sections \
        "## What was not run" \
        "" \
        [expr {[llength $drawn] ? "- Only the points of the drawn section were drawn and extracted; every other figure is from the schematic netlist with estimated junctions and without wiring capacitance." : "- No candidate was drawn or extracted; every figure here is from the schematic netlist with estimated junctions and without wiring capacitance."}] \
        "- Mismatch was run at tt and ss only, at $sizing::temp C, and the supply search at $sizing::temp C only." \
        "- Delay and leakage were taken at tt_025C_0v30 only."

    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $text \n]
    close $channel
    file mkdir [file dirname $table]
    set channel [open $table w]
    puts $channel [join $csv \n]
    close $channel
}
