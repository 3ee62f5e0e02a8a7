source [file join $root char growth.tcl]

namespace eval growth_test {
    variable cases [file join $::root tests cases]
}

proc growth_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc growth_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc growth_test::paths {} {
    return [dict create tt_025C_0v30 [dict create rrsrc [case growth_rrsrc.lib] rr12t [case growth_rr12t.lib]]]
}

proc growth_test::collected {} {
    return [growth::collect [paths] {inv_1 nand2_1} tt_025C_0v30]
}

# Rise and fall delays of each cell as source target pairs at tt_025C_0v30.
proc growth_test::delays {pairs} {
    set data {}
    foreach {cell rise fall} $pairs {
        foreach library {rrsrc rr12t} index {0 1} {
            dict set data figures tt_025C_0v30 $cell $library \
                [dict create functional 1 rise [lindex $rise $index] fall [lindex $fall $index]]
        }
    }
    return $data
}

proc growth_test::areas {pairs} {
    set areas {}
    foreach {cell pair} $pairs {
        dict set areas $cell [dict create rrsrc [lindex $pair 0] rr12t [lindex $pair 1]]
    }
    return $areas
}

# RATIOS
# Hand figures at 1500 ns and 0.006 pF, a grid point of both case files:
# inv_1 rise 1000 to 1300 ns, fall 2000 to 1800 ns, energy (0.0001 - 0.00002) / 2
# to (0.00013 - 0.00001) / 2 pJ, leakage 0.0004 nW in both, input capacitance
# 0.003 to 0.0036 pF.
test growth-ratio-1 {ratios of a Liberty cell pair against a hand calculation} -body {
    set data [growth_test::collected]
    lmap key {rise fall energy leakage capacitance} {
        format %.4f [growth::figure_ratio $data tt_025C_0v30 inv_1 $key]
    }
} -result {1.3000 0.9000 1.5000 1.0000 1.2000}

test growth-ratio-2 {the ratio is target over source in either order of size} -body {
    list [format %.4f [growth::ratio 1000 1300 "rise"]] [format %.4f [growth::ratio 1300 1000 "rise"]]
} -result {1.3000 0.7692}

test growth-ratio-3 {a zero source figure has no ratio} -body {
    growth_test::failure {growth::ratio 0 1300 "inv_1 rise at tt_025C_0v30"}
} -result {inv_1 rise at tt_025C_0v30: the source figure is zero, so there is no ratio}

test growth-ratio-4 {ss_100C_1v60 is read at the 1.80 V point and ss_025C_0v30 at the 0.30 V point} -body {
    list [growth::point ss_100C_1v60] [growth::point ss_025C_0v30]
} -result {{0.2 0.006} {1500 0.006}}

# BOUNDS AND LARGEST
test growth-bounds-1 {cells over the bounds from the case files} -body {
    growth::over_bounds [growth_test::collected] [growth_test::areas {inv_1 {8.7584 13.1376} nand2_1 {5.0048 9.384}}]
} -result {inv_1 {{rise delay}} nand2_1 {area {fall delay}}}

test growth-bounds-2 {an area grown by exactly 4.08 / 2.72 is not over 1.5} -body {
    list [growth::exceeds [growth::ratio 8.7584 13.1376 area] 1.5] [growth::exceeds [growth::ratio 8.7584 13.2 area] 1.5]
} -result {0 1}

test growth-largest-1 {the target bigger: the largest delay ratio and the bounds follow} -body {
    set data [growth_test::delays {inv_1 {100 130} {100 90} nand2_1 {100 110} {100 95}}]
    list [growth::largest_delay $data tt_025C_0v30] \
        [growth::over_bounds $data [growth_test::areas {inv_1 {1 1} nand2_1 {1 1}}]]
} -result {{{inv_1 rise} 1.3} {inv_1 {{rise delay}}}}

test growth-largest-2 {the source bigger: the largest delay ratio and the bounds follow} -body {
    set data [growth_test::delays {inv_1 {130 100} {90 100} nand2_1 {110 100} {95 100}}]
    lassign [growth::largest_delay $data tt_025C_0v30] pick ratio
    list $pick [format %.4f $ratio] [growth::over_bounds $data [growth_test::areas {inv_1 {1 1} nand2_1 {1 1}}]]
} -result {{inv_1 fall} 1.1111 {}}

test growth-largest-3 {the largest area ratio follows the order of size} -body {
    list [growth::largest_area [growth_test::areas {inv_1 {1 2} nand2_1 {2 3}}] {inv_1 nand2_1}] \
        [lindex [growth::largest_area [growth_test::areas {inv_1 {2 1} nand2_1 {3 2}}] {inv_1 nand2_1}] 0]
} -result {{inv_1 2.0} nand2_1}

test growth-largest-4 {a tie goes to the first, and no ratio is an error} -body {
    list [growth::largest {inv_1 1.2 nand2_1 1.2}] [growth_test::failure {growth::largest {}}]
} -result {{inv_1 1.2} {no ratios to choose from}}

# MISSING CELL OR CORNER
test growth-missing-1 {a cell missing from a Liberty file is refused} -body {
    growth_test::failure {growth::collect [growth_test::paths] {inv_1 xor2_1} tt_025C_0v30}
} -result {tests/cases/growth_rrsrc.lib: library rrsrc__tt_025C_0v30 has no cell rrsrc__xor2_1}

test growth-missing-2 {a corner with no Liberty file is refused} -body {
    growth_test::failure {growth::collect [growth_test::paths] {inv_1} {tt_025C_0v30 ss_025C_0v30}}
} -result {no rrsrc Liberty file is given for corner ss_025C_0v30}

test growth-missing-3 {a Liberty file of another corner is refused} -body {
    set paths [dict create ss_025C_0v30 [dict create rrsrc [growth_test::case growth_rrsrc.lib] \
        rr12t [growth_test::case growth_rr12t.lib]]]
    growth_test::failure {growth::collect $paths {inv_1} ss_025C_0v30}
} -result {tests/cases/growth_rrsrc.lib holds library rrsrc__tt_025C_0v30, expected rrsrc__ss_025C_0v30}

test growth-missing-4 {a Liberty file that is not there is refused} -body {
    growth_test::failure {growth::collect [growth::liberty_paths [file join $root tests cases]]}
} -match glob -result {Liberty file */tests/cases/rrsrc__tt_025C_1v80.lib cannot be read}

test growth-missing-5 {a corner with no point is refused} -body {
    growth_test::failure {growth::point ff_n40C_1v95}
} -result {corner ff_n40C_1v95 has no point to read}

test growth-missing-6 {a wire split with no results is refused} -body {
    growth_test::failure {growth::split_figures {}}
} -result {no results are given for corner tt_025C_1v80 of the wire split}

test growth-missing-7 {a wire split without one of its corners is refused, either corner} -body {
    list [growth_test::failure {growth::split_figures {tt_025C_1v80 {}}}] \
        [growth_test::failure {growth::split_figures {tt_025C_0v30 {}}}]
} -result {{no results are given for corner tt_025C_0v30 of the wire split} {no results are given for corner tt_025C_1v80 of the wire split}}

test growth-missing-8 {a corner outside the wire split is refused} -body {
    growth_test::failure {growth::split_figures {tt_025C_1v80 {} tt_025C_0v30 {} ss_025C_0v30 {}}}
} -result {corner ss_025C_0v30 is not a corner of the wire split (tt_025C_1v80, tt_025C_0v30)}

test growth-missing-9 {a corner of the wire split without one of its four results is refused} -body {
    growth_test::failure {growth::split_figures {tt_025C_1v80 {} tt_025C_0v30 {}}}
} -result {no rc result is given for rrsrc at tt_025C_1v80}

test growth-missing-10 {a result of the other corner is refused} -body {
    set results [dict create rc [dict create rrsrc [growth_test::case growth_result.tcl]]]
    growth_test::failure {growth::corner_split $results tt_025C_1v80}
} -match glob -result {characteriser result *growth_result.tcl is of corner tt_025C_0v30, expected tt_025C_1v80}

# ARGUMENTS
test growth-arguments-1 {five words a corner give the results of the wire split} -body {
    growth::split_arguments {tt_025C_1v80 a b c d tt_025C_0v30 e f g h}
} -result {tt_025C_1v80 {rc {rrsrc a rr12t b} c {rrsrc c rr12t d}} tt_025C_0v30 {rc {rrsrc e rr12t f} c {rrsrc g rr12t h}}}

test growth-arguments-2 {no words, words short of a corner and a corner given twice are refused} -body {
    list [growth_test::failure {growth::split_arguments {}}] \
        [growth_test::failure {growth::split_arguments {tt_025C_1v80 a b c d tt_025C_0v30 e}}] \
        [growth_test::failure {growth::split_arguments {tt_025C_1v80 a b c d tt_025C_1v80 e f g h}}]
} -result {{the wire split takes CORNER RC_SOURCE RC_TARGET C_SOURCE C_TARGET for each corner, got 0 words} {the wire split takes CORNER RC_SOURCE RC_TARGET C_SOURCE C_TARGET for each corner, got 7 words} {corner tt_025C_1v80 is given twice for the wire split}}

# GARBLED INPUT
test growth-garbled-1 {a garbled Liberty file is refused with its line} -body {
    set paths [dict create tt_025C_0v30 [dict create rrsrc [growth_test::case growth_garbled.lib] \
        rr12t [growth_test::case growth_rr12t.lib]]]
    growth_test::failure {growth::collect $paths {inv_1} tt_025C_0v30}
} -result {growth_garbled.lib line 30: missing ')' after the arguments of values}

test growth-garbled-2 {a garbled characteriser result is refused} -body {
    set results [dict create rc [dict create rrsrc [growth_test::case growth_garbled.tcl]]]
    growth_test::failure {growth::corner_split $results tt_025C_0v30}
} -match glob -result {characteriser result *growth_garbled.tcl cannot be read: *}

test growth-garbled-3 {a result whose netlist cannot be told is refused} -body {
    set results [dict create rc [dict create rrsrc [growth_test::case growth_result.tcl]]]
    growth_test::failure {growth::corner_split $results tt_025C_0v30}
} -match glob -result {characteriser result *growth_result.tcl has no deck *growth_result.work/deck.sp}

# WIRE SPLIT
test growth-split-1 {an RC netlist needs resistors and a C netlist none} -body {
    list [growth::check_parasitics [growth_test::case growth_rc.spice] rc] \
        [growth::check_parasitics [growth_test::case growth_c.spice] c] \
        [growth_test::failure {growth::check_parasitics [growth_test::case growth_c.spice] rc}] \
        [growth_test::failure {growth::check_parasitics [growth_test::case growth_rc.spice] c}]
} -match glob -result {4 0 {*growth_c.spice holds no resistor, so it is not an RC extraction} {*growth_rc.spice holds 4 resistors, so it is not a C extraction}}

# Hand figures: growth 110 - 100 = 10, resistance (110 - 105) - (100 - 98) = 3,
# capacitance 105 - 98 = 7.
test growth-split-2 {the parts of the delay growth against a hand calculation} -body {
    set figures [dict create rc [dict create rrsrc {rise 100} rr12t {rise 110}] \
        c [dict create rrsrc {rise 98} rr12t {rise 105}]]
    growth::wire_parts $figures rise
} -result {growth 10 resistance 3 capacitance 7}

test growth-split-3 {a resistance part within the rounding of the figures is not resolved} -body {
    set figures [dict create rc [dict create rrsrc {rise 1158.07 fall 2499.41} rr12t {rise 1187.8 fall 2629.17}] \
        c [dict create rrsrc {rise 1158.06 fall 2499.4} rr12t {rise 1187.79 fall 2629.16}]]
    list [growth::fixed [dict get [growth::wire_parts $figures fall] resistance] [growth::resolution $figures fall]] \
        [string match "*within 0.02 ns here.*we resolve no delay growth from wire resistance." [growth::resolution_text $figures]]
} -result {0.00 1}

test growth-split-4 {RC results that differ from lib/ are said to come from other netlists} -body {
    set data [growth_test::delays {nand2_1 {1000 1100} {2000 2200}}]
    set figures [dict create rc [dict create rrsrc {rise 1000 fall 2000} rr12t {rise 1100 fall 2222}] \
        c [dict create rrsrc {rise 990 fall 1990} rr12t {rise 1080 fall 2180}]]
    growth::agreement_text $data $figures tt_025C_0v30
} -result {The RC delays of the split differ from those of lib/ at this point by up to 1%, so the tables above and this split do not come from the same netlists.}

# Hand figures in the other order: growth 100 - 110 = -10, resistance
# (100 - 98) - (110 - 105) = -3, capacitance 98 - 105 = -7.
test growth-split-5 {the parts of a delay that shrinks against a hand calculation} -body {
    set figures [dict create rc [dict create rrsrc {rise 110} rr12t {rise 100}] \
        c [dict create rrsrc {rise 105} rr12t {rise 98}]]
    growth::wire_parts $figures rise
} -result {growth -10 resistance -3 capacitance -7}

# SUPPLY SUMMARY
# Hand figures at 1.80 V: rrsrc adds 0.04 / 0.4 = 10% (rise), rr12t adds
# 0.03 / 0.43 = 7.0% (rise); rise growth 0.02, resistance part
# 0.03 - 0.04 = -0.01, half of it. At 0.30 V: rrsrc adds 10 / 990 = 1.0%,
# rr12t 40 / 1060 = 3.8%; rise growth 100, resistance part 40 - 10 = 30.
namespace eval growth_test {
    variable resolved_high {rc {rrsrc {rise 0.44 fall 0.2} rr12t {rise 0.46 fall 0.21}}
        c {rrsrc {rise 0.4 fall 0.19} rr12t {rise 0.43 fall 0.2}}}
    variable unresolved_high {rc {rrsrc {rise 0.411851 fall 0.188245} rr12t {rise 0.433749 fall 0.195155}}
        c {rrsrc {rise 0.41185 fall 0.188244} rr12t {rise 0.433748 fall 0.195154}}}
    variable resolved_low {rc {rrsrc {rise 1000 fall 2000} rr12t {rise 1100 fall 2200}}
        c {rrsrc {rise 990 fall 1990} rr12t {rise 1060 fall 2180}}}
    variable unresolved_low {rc {rrsrc {rise 1158.07 fall 2499.41} rr12t {rise 1187.8 fall 2629.17}}
        c {rrsrc {rise 1158.06 fall 2499.4} rr12t {rise 1187.79 fall 2629.16}}}
}

test growth-supply-1 {the supply of a corner is read from its name} -body {
    list [growth::supply tt_025C_1v80] [growth::supply ss_025C_0v30] [growth_test::failure {growth::supply typical}]
} -result {{1.80 V} {0.30 V} {corner typical names no supply}}

test growth-supply-2 {wire resistance resolved at 1.80 V only, taking off the growth} -body {
    growth::supply_text [dict create tt_025C_1v80 $growth_test::resolved_high tt_025C_0v30 $growth_test::unresolved_low]
} -result {Wire resistance matters at 1.80 V only, where it adds up to 10% to the delay of rrsrc and 7% to that of rr12t and so takes 50% off the growth of the output rise, and at 0.30 V we resolve none of it.}

test growth-supply-3 {wire resistance resolved at 0.30 V only, bringing growth} -body {
    growth::supply_text [dict create tt_025C_1v80 $growth_test::unresolved_high tt_025C_0v30 $growth_test::resolved_low]
} -result {Wire resistance matters at 0.30 V only, where it adds up to 1% to the delay of rrsrc and 3.8% to that of rr12t and so brings 30% of the growth of the output rise, and at 1.80 V we resolve none of it.}

test growth-supply-4 {wire resistance resolved at both supplies and at neither} -body {
    list [growth::supply_text [dict create tt_025C_1v80 $growth_test::resolved_high tt_025C_0v30 $growth_test::resolved_low]] \
        [growth::supply_text [dict create tt_025C_1v80 $growth_test::unresolved_high tt_025C_0v30 $growth_test::unresolved_low]]
} -result {{Wire resistance matters at 1.80 V and 0.30 V, as at 1.80 V it adds up to 10% to the delay of rrsrc and 7% to that of rr12t and so takes 50% off the growth of the output rise, and at 0.30 V it adds up to 1% to the delay of rrsrc and 3.8% to that of rr12t and so brings 30% of the growth of the output rise.} {We resolve no delay growth from wire resistance at 1.80 V or 0.30 V, so at these supplies it does not matter.}}

# BUFFER AND CELLS WITH NO ARCS
test growth-tie-1 {the tie, fill and tap cells have area rows after the logic cells} -body {
    set pairs {}
    foreach cell [concat $growth::cells $growth::area_only] {
        lappend pairs $cell {1.2512 1.8768}
    }
    lrange [split [growth::area_table [growth_test::areas $pairs]] \n] end-2 end
} -result {{| conb_1 | 1.251 | 1.877 | 1.5 |} {| fill_1 | 1.251 | 1.877 | 1.5 |} {| tap_1 | 1.251 | 1.877 | 1.5 |}}

test growth-tie-2 {a cell with no arcs among the compared cells is refused with its name} -body {
    set paths [dict create tt_025C_0v30 [dict create rrsrc [growth_test::case verilog_views.lib] \
        rr12t [growth_test::case growth_rr12t.lib]]]
    growth_test::failure {growth::collect $paths {conb_1} tt_025C_0v30}
} -result {tests/cases/verilog_views.lib: cell rrsrc__conb_1 has no pin Y}

test growth-buf-1 {buf_2 rows name the arc from A to X} -setup {
    set saved $growth::cells
    set growth::cells buf_2
} -body {
    set data {}
    foreach library {rrsrc rr12t} scale {1.0 1.1} {
        dict set data figures tt_025C_0v30 buf_2 $library [dict create functional 1 rise [expr {100 * $scale}] \
            fall [expr {200 * $scale}] energy 0.001 leakage 0.002 capacitance 0.003]
    }
    lmap line [lrange [split [growth::corner_table $data tt_025C_0v30] \n] 2 end] {lindex [split $line |] 2}
} -cleanup {
    set growth::cells $saved
} -result {{ Delay A to X, output rise } { Delay A to X, output fall } { Switching energy } { Leakage } { Input capacitance of A }}

test growth-tie-3 {a cell with no arcs is held to the area bound only, just past it and at it} -setup {
    set saved $growth::cells
    set growth::cells inv_1
} -body {
    set data [growth_test::delays {inv_1 {100 110} {100 110}}]
    set areas [growth_test::areas {inv_1 {1 1} conb_1 {5.0 9.5} fill_1 {1.2512 1.8768}}]
    set over [growth::over_bounds $data $areas {conb_1 fill_1}]
    list $over [lrange [split [growth::bound_table $data $areas $over {conb_1 fill_1}] \n] end-1 end] \
        [growth::over_bounds $data [growth_test::areas {inv_1 {1 1} conb_1 {1.2512 1.8768}}] {conb_1}]
} -cleanup {
    set growth::cells $saved
} -result {{conb_1 area} {{| conb_1 | 1.9 | no arc | no arc | area |} {| fill_1 | 1.5 | no arc | no arc | none |}} {}}
