source [file join $root vddmin mc.tcl]

namespace eval mc_test {}

proc mc_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc mc_test::case {name} {
    return [file join $::root tests cases $name]
}

# Samples of one cell from per-state lists: level tag values ...
proc mc_test::drawn {ratios} {
    set count [llength [lindex $ratios 2]]
    set drawn {}
    for {set index 0} {$index < $count} {incr index} {
        set sample {}
        foreach {level tag values} $ratios {
            dict set sample $level $tag [lindex $values $index]
        }
        lappend drawn $sample
    }
    return $drawn
}

# Every cell of both libraries at both processes from one result, or the
# tie cell's for a cell with no inputs, less those named in skip as CELL
# PROCESS pairs.
proc mc_test::results {{skip {}}} {
    set result [mc::load [case mc_rrsrc__inv_1.tcl]]
    set tie [mc::load [case mc_rrsrc__conb_1.tcl]]
    set found {}
    foreach library $mc::libraries {
        foreach name [cells::names $library] {
            foreach process $mc::processes {
                if {[list $name $process] in $skip} {
                    continue
                }
                set base [expr {[mc::tie [cells::get $name]] ? $tie : $result}]
                lappend found [dict merge $base [list cell $name library $library process $process section ${process}_mm]]
            }
        }
    }
    return $found
}

# A session on the resistor tie cell with HI and LO at the given shares of
# the supply, and no models to load.
proc mc_test::divider {high low} {
    set work [file join $::root build test mc_tie]
    file mkdir $work
    set netlist [file join $work divider.spice]
    mc::write $netlist [char::fill [char::read_file [case char_conb_divider.spice]] [list \
        @HI_UP@ [expr {1e6 * (1 - $high)}] @HI_DOWN@ [expr {1e6 * $high}] \
        @LO_UP@ [expr {1e6 * (1 - $low)}] @LO_DOWN@ [expr {1e6 * $low}]]]
    set cell [dict merge [cells::get rrsrc__conb_1] {name rrsrc__conb_1}]
    set corner {name tt_mm_25C_0.30V process tt_mm temp 25 vdd 0.30}
    set deck [file join $work deck.sp]
    mc::write $deck [regsub -line {^\.lib .*$} [char::deck $cell $corner $netlist] "* no models"]
    return [list [spice::start $deck [file join $work ngspice.log]] $cell $corner]
}

# Failed, worst output and its distance in percent for one sample.
proc mc_test::tie_sample {high low} {
    lassign [divider $high $low] session cell corner
    set status [catch {mc::sample $session $cell $corner 1} found]
    spice::stop $session
    if {$status} {
        error $found
    }
    set worst [dict get $found worst]
    return [list [dict get $found failed] [dict get $worst output] [format %.1f [expr {100.0 * [dict get $worst distance]}]]]
}

# MARGIN
test mc-margin-1 {the margin in sigma against a hand calculation} -body {
    # log10 of 80, 200, 500 and 125: mean 2.25, deviation over n - 1 0.34057,
    # so (2.25 - 1.69897) / 0.34057 = 1.618.
    set drawn [mc_test::drawn {low inv_1_a1 {80 200 500 125} high inv_1_a0 {5000 8000 20000 2000}}]
    set found [mc::margin rrsrc__inv_1 $drawn 50]
    list [dict get $found below] [dict get $found margin state] [dict get $found margin level] \
        [format %.3f [dict get $found margin sigma]] [format %.4f [dict get $found margin deviation]] \
        [dict get $found least state] [dict get $found least ratio]
} -result {0 A low 1.618 0.3406 A 80}

test mc-margin-2 {a ratio exactly at the rule meets it and one just below does not} -body {
    set at [mc_test::drawn {low inv_1_a1 {50 200 500} high inv_1_a0 {5000 8000 20000}}]
    set below [mc_test::drawn {low inv_1_a1 {49.999 200 500} high inv_1_a0 {5000 8000 20000}}]
    list [dict get [mc::margin rrsrc__inv_1 $at 50] below] [dict get [mc::margin rrsrc__inv_1 $below 50] below]
} -result {0 1}

test mc-margin-3 {the smallest margin wins in either order of states and levels} -body {
    # !A&B: log10 of 100, 200, 400 gives (2.301 - 1.699) / 0.301 = 2.000;
    # A&!B gives 3.000 and the others more.
    set found {}
    foreach ratios {
        {low nand2_1_a1b1 {1000 2000 4000} high nand2_1_a0b1 {100 200 400} high nand2_1_a1b0 {200 400 800}}
        {high nand2_1_a1b0 {200 400 800} high nand2_1_a0b1 {100 200 400} low nand2_1_a1b1 {1000 2000 4000}}
    } {
        set margin [dict get [mc::margin rrsrc__nand2_1 [mc_test::drawn $ratios] 50] margin]
        lappend found [dict get $margin state] [format %.3f [dict get $margin sigma]]
    }
    set found
} -result {!A&B 2.000 !A&B 2.000}

test mc-margin-4 {the smallest margin wins when it is the low level, in either order} -body {
    set found {}
    foreach ratios {
        {low inv_1_a1 {80 200 500 125} high inv_1_a0 {90 300 600 150}}
        {high inv_1_a0 {90 300 600 150} low inv_1_a1 {80 200 500 125}}
    } {
        lappend found [dict get [mc::margin rrsrc__inv_1 [mc_test::drawn $ratios] 50] margin state]
    }
    set found
} -result {A A}

test mc-margin-5 {a target cell's tags map to its states} -body {
    list [mc::state_of rr12t__nand2_1 nand2_1_a0b1] [mc::state_of rr12t__aoi21_1 aoi21_1_a11a20b11]
} -result {!A&B A1&!A2&B1}

test mc-margin-6 {a tag that is no state of the cell fails} -body {
    mc_test::failure {mc::state_of rrsrc__inv_1 inv_1_b1}
} -result {rrsrc__inv_1 has no input state tagged 'inv_1_b1'}

# BENCH
test mc-bench-1 {the target bench gives the target cell's tags without its prefix} -body {
    dict get [sizing::bench [mc_test::case mc_bench_rr12t.sp] rr12t__inv_1 0.30] tags
} -result {low inv_1_a1 high inv_1_a0}

test mc-bench-2 {a bench of the other library fails} -body {
    set path [mc_test::case mc_bench_rr12t.sp]
    string equal [mc_test::failure {sizing::bench $path rrsrc__inv_1 0.30}] "ratio bench $path has no instance of rrsrc__inv_1"
} -result 1

test mc-bench-3 {the deck of a target cell stands in the other target cells} -body {
    set bench [sizing::bench [mc_test::case mc_bench_rr12t.sp] rr12t__inv_1 0.30]
    set deck [sizing::bench_deck rr12t__inv_1 tt_mm [file join $::root tests cases growth_c.spice] $bench 25]
    list [regexp -all -line {^\.subckt rr12t__\w+ } $deck] [string match *rrsrc__* $deck] \
        [string match "*\nxinv_1_a0_hi 0 0 0 vdd vdd y_inv_1_a0_hi rr12t__inv_1\nvinv_1_a0_hi y_inv_1_a0_hi 0 0.30\n*" $deck]
} -result {7 0 1}

# CELL WITH NO INPUTS
test mc-tie-1 {a tie cell's output just past 10% of the supply from its rail fails the sample, and just within passes} -body {
    list [mc_test::tie_sample 0.899 0.05] [mc_test::tie_sample 0.95 0.101] [mc_test::tie_sample 0.901 0.099]
} -result {{1 HI 10.1} {1 LO 10.1} {0 HI 9.9}}

test mc-tie-2 {the worst output of a tie cell is the one further from its rail, in either order} -body {
    list [mc_test::tie_sample 0.92 0.05] [mc_test::tie_sample 0.95 0.08]
} -result {{0 HI 8.0} {0 LO 8.0}}

test mc-tie-3 {thresholds come from every vth row of show, in order} -body {
    mc::threshold_values [join {
        " BSIM4v5: Berkeley Short Channel IGFET Model-4"
        "     device m.xdut.x1.msky130_fd_ m.xdut.x0.msky130_fd_"
        "        vth              0.522018              0.403935"
        "     device m.xdut.x2.msky130_fd_"
        "        vth              0.51"
    } \n] "rrsrc__conb_1, seed 1"
} -result {0.522018 0.403935 0.51}

test mc-tie-4 {a garbled or missing threshold fails} -body {
    list [mc_test::failure {mc::threshold_values "        vth   0.52 nan" "rrsrc__conb_1, seed 2"}] \
        [mc_test::failure {mc::threshold_values "ngspice 10 -> show m : vth\n" "rrsrc__conb_1, seed 3"}]
} -result {{rrsrc__conb_1, seed 2: transistor threshold 'nan' is not a number} {rrsrc__conb_1, seed 3: ngspice gives no transistor threshold}}

# The netlist holds no tie cell, so a run that gets past the bench stops
# at the level deck, before ngspice starts.
test mc-tie-5 {a tie cell's run does not read the ratio bench, and a logic cell's does} -body {
    set netlist [mc_test::case growth_c.spice]
    set result [file join $::root build test mc_tie run.tcl]
    list [mc_test::failure {mc::run rrsrc__conb_1 tt $netlist missing.sp $result 5 1}] \
        [mc_test::failure {mc::run rrsrc__inv_2 tt $netlist missing.sp $result 5 1}]
} -match glob -result {{*growth_c.spice has no subcircuit rrsrc__conb_1} {ratio bench missing.sp cannot be read}}

test mc-tie-6 {a tie cell's result loads without ratio figures} -body {
    set result [mc::load [mc_test::case mc_rrsrc__conb_1.tcl]]
    list [dict get $result cell] [dict get $result thresholds] [dict exists $result margin]
} -result {rrsrc__conb_1 5 0}

test mc-tie-7 {a tie cell's result with a garbled level or no thresholds fails} -body {
    set garbled [mc_test::case mc_conb_garbled.tcl]
    set bare [mc_test::case mc_conb_no_thresholds.tcl]
    list [string equal [mc_test::failure {mc::load $garbled}] "result $garbled has a worst.level '5.7.8e-11' that is not a number"] \
        [string equal [mc_test::failure {mc::load $bare}] "result $bare has no thresholds"]
} -result {1 1}

test mc-tie-8 {a logic cell's result without ratio figures fails} -body {
    set path [mc_test::case mc_rrsrc__conb_1.tcl]
    set reader [interp create -safe]
    $reader eval [char::read_file $path]
    set figures [dict replace [$reader eval {set figures}] cell rrsrc__inv_2]
    interp delete $reader
    set copy [file join $::root build test mc_tie inv_2.tcl]
    file mkdir [file dirname $copy]
    mc::write $copy [list set figures $figures]\n
    string equal [mc_test::failure {mc::load $copy}] "result $copy has no bench"
} -result 1

# RUN
test mc-run-1 {a process other than tt and ss fails before ngspice starts} -body {
    mc_test::failure {mc::run rrsrc__inv_1 ff missing.spice missing.sp missing.tcl 5 1}
} -result {no Monte Carlo process named 'ff'; the processes are tt ss}

test mc-run-2 {one sample gives no margin in sigma} -body {
    mc_test::failure {mc::run rrsrc__inv_1 tt missing.spice missing.sp missing.tcl 1 1}
} -result {a margin in sigma needs at least two samples, not 1}

# RESULTS
test mc-load-1 {a result file loads} -body {
    set result [mc::load [mc_test::case mc_rrsrc__inv_1.tcl]]
    list [dict get $result cell] [dict get $result process] [dict get $result margin sigma]
} -result {rrsrc__inv_1 tt 4.2565}

test mc-load-2 {a result file with no margin fails} -body {
    set path [mc_test::case mc_no_margin.tcl]
    string equal [mc_test::failure {mc::load $path}] "result $path has no margin"
} -result 1

test mc-load-3 {a result file with a garbled margin fails} -body {
    set path [mc_test::case mc_garbled.tcl]
    string equal [mc_test::failure {mc::load $path}] "result $path has a margin.sigma '4.2.65' that is not a number"
} -result 1

test mc-load-4 {a cut result file fails} -body {
    set path [mc_test::case mc_truncated.tcl]
    string match "result $path cannot be read: *" [mc_test::failure {mc::load $path}]
} -result 1

test mc-load-5 {a missing result file fails} -body {
    set path [mc_test::case mc_missing.tcl]
    string equal [mc_test::failure {mc::load $path}] "result $path cannot be read"
} -result 1

# REPORT
test mc-report-1 {the source and the target of a cell are adjacent rows} -body {
    set lines [split [mc::text doc/mc_report.md [mc_test::results]] \n]
    set first [lsearch -glob $lines "| nor2_1 | ss | rrsrc | 5 | 0 | 146 | *"]
    list [lindex $lines 0] [lindex $lines $first] [lindex $lines $first+1]
} -result {{<!-- Generated by vddmin/mc.tcl; do not edit. -->} {| nor2_1 | ss | rrsrc | 5 | 0 | 146 | 246 | 41751 | 4.26 | A | low |} {| nor2_1 | ss | rr12t | 5 | 0 | 146 | 246 | 41751 | 4.26 | A | low |}}

test mc-report-2 {a missing cell fails} -body {
    mc_test::failure {mc::text doc/mc_report.md [mc_test::results {{rr12t__nor2_1 ss}}]}
} -result {no result for rr12t__nor2_1 at ss}

test mc-report-3 {a missing process fails} -body {
    set skip {}
    foreach library $mc::libraries {
        foreach name [cells::names $library] {
            lappend skip [list $name ss]
        }
    }
    mc_test::failure {mc::text doc/mc_report.md [mc_test::results $skip]}
} -result {no result for rrsrc__inv_1 at ss}

test mc-report-4 {two results of one cell and process fail} -body {
    set results [mc_test::results]
    mc_test::failure {mc::text doc/mc_report.md [concat $results [lrange $results 0 0]]}
} -result {two results for rrsrc__inv_1 at tt}

test mc-report-tie-1 {a tie cell has level rows, no ratio row, and the reason in the text} -body {
    set text [mc::text doc/mc_report.md [mc_test::results]]
    set tables {}
    foreach block [split [string map [list \n\n \x01] $text] \x01] {
        if {[string match "| Cell | *" $block]} {
            lappend tables [llength [lsearch -all -glob [split $block \n] "| conb_1 | *"]]
        }
    }
    list [lsearch -all -inline -glob [split $text \n] "| conb_1 | tt | * | 5 | *"] $tables \
        [string match "*- conb_1 has no inputs and no ratio margin.*" $text] [string match "*transistors instead*" $text]
} -result {{{| conb_1 | tt | rrsrc | 5 | 0 | none | low | 0.00 | 0.00 | 1 |} {| conb_1 | tt | rr12t | 5 | 0 | none | low | 0.00 | 0.00 | 1 |}} {4 0 4} 1 1}

test mc-report-tie-2 {a tie cell with a level just past 10% of the supply is reported as a failure} -body {
    set results {}
    foreach result [mc_test::results] {
        if {[dict get $result cell] eq "rr12t__conb_1" && [dict get $result process] eq "ss"} {
            set result [dict replace $result failures 1 failing {3 {HI = 0.2697 V in state , expected 0.3 V}} \
                worst {state {} output HI expected 1 level 0.2697 distance 0.101 seed 3}]
        }
        lappend results $result
    }
    set lines [split [mc::text doc/mc_report.md $results] \n]
    list [lsearch -inline -glob $lines "| conb_1 | ss | rr12t | *"] [lsearch -inline -glob $lines "- rr12t__conb_1 *"]
} -result {{| conb_1 | ss | rr12t | 5 | 1 | none | high | 89.90 | 10.10 | 3 |} {- rr12t__conb_1 at ss, seed 3: HI = 0.2697 V in state , expected 0.3 V}}

test mc-report-5 {results of other sample counts fail} -body {
    set results [mc_test::results]
    lset results end [dict replace [lindex $results end] samples 100]
    mc_test::failure {mc::text doc/mc_report.md $results}
} -result {results differ in samples: 5 and 100}

test mc-percent-1 {a level a hair below ground reads as zero, and other shares keep their sign} -body {
    list [mc::percent -5.8e-11] [mc::percent 0.0026] [mc::percent -0.0026]
} -result {0.00 0.26 -0.26}
