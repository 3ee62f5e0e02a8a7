# The Liberty tables at their fastest points against benches whose step
# resolves the output edge.
source [file join $root char characterise.tcl]
source [file join $root char compare.tcl]

namespace eval step_test {
    variable work [file join $::root build test step]
}

# The committed table entry of one arc at one grid point, in ns.
proc step_test::entry {library corner cell pin output kind slew load} {
    set name ${library}__$cell
    set parsed [libparse::load [file join $::root lib ${library}__$corner.lib]]
    set found [libparse::pin [libparse::cell $parsed $name] $output]
    set timing [compare::related [libparse::groups $found timing] $pin "$name pin $output"]
    set table [compare::liberty_table $timing $kind "$name pin $output"]
    if {![compare::on_grid $table $slew $load]} {
        error "$kind of $name has no entry at $slew ns and $load pF"
    }
    return [compare::lookup $table $slew $load]
}

# The arc of the cell function from pin to output, and the input edge that
# gives the output edge asked for.
proc step_test::arc {name pin output} {
    foreach arc [logic::arcs [cells::get $name]] {
        if {[dict get $arc pin] eq $pin && [dict get $arc output] eq $output} {
            return $arc
        }
    }
    error "$name has no arc from $pin to $output"
}

proc step_test::input_rising {arc out_rising} {
    expr {[dict get $arc sense] eq "positive_unate" ? $out_rising : !$out_rising}
}

# Delay and slew in ns of each point from one run of the second bench, with
# the characteriser's ramp: it starts at a tenth of the full ramp, which is the
# 20% to 80% slew over 0.6. A point is {library cell pin output out_rising}, all
# at one corner, slew and load.
proc step_test::bench {corner points slew load step} {
    variable work
    # The two libraries have the same corners.
    set found [corners::get [file join $::root signoff rrsrc.limits.toml] $corner]
    set vdd [dict get $found vdd]
    set full [expr {$slew * 1e-9 / 0.6}]
    set start [expr {$full / 10.0}]
    set includes {}
    set instances {}
    set measures {}
    set index 0
    foreach point $points {
        lassign $point library cell pin output out_rising
        set name ${library}__$cell
        set netlist [file join $::root build extracted $name.spice]
        set floored [char::floored $netlist]
        if {".include $floored" ni $includes} {
            lappend includes ".include $floored"
        }
        set nodes {}
        foreach port [char::ports $netlist $name] {
            set node [char::node $port]
            if {$node eq $pin || $node eq $output} {
                set node ${node}_$index
            } elseif {$node ni {vdd 0}} {
                error "the second bench drives one input and loads one output, and $name has $port too"
            }
            lappend nodes $node
        }
        set in_rising [input_rising [arc $name $pin $output] $out_rising]
        set from [expr {$in_rising ? 0 : $vdd}]
        set to [expr {$in_rising ? $vdd : 0}]
        lappend instances "v${pin}_$index ${pin}_$index 0 pwl(0 $from $start $from [expr {$start + $full}] $to)" \
            "x$index [join $nodes] $name" "cload_$index ${output}_$index 0 [expr {$load * 1e-12}]"
        set half [expr {$vdd / 2.0}]
        set in_edge [char::edge_words $in_rising]
        set out_edge [char::edge_words $out_rising]
        set low [expr {$vdd * ($out_rising ? 0.2 : 0.8)}]
        set high [expr {$vdd * ($out_rising ? 0.8 : 0.2)}]
        lappend measures "meas tran delay_$index trig v(${pin}_$index) val=$half $in_edge=1 targ v(${output}_$index) val=$half $out_edge=1" \
            "meas tran slew_$index trig v(${output}_$index) val=$low $out_edge=1 targ v(${output}_$index) val=$high $out_edge=1" \
            "echo POINT$index delay=\$&delay_$index slew=\$&slew_$index"
        incr index
    }
    set deck [file join $work bench.$corner.sp]
    char::write_file $deck [char::fill [read_case fine_step_point.sp] [list \
        @MODELS@ [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        @PROCESS@ [dict get $found process] @INCLUDES@ [join $includes \n] @TEMP@ [dict get $found temp] \
        @VDD@ $vdd @INSTANCES@ [join $instances \n] @MEASURES@ [join $measures \n] \
        @STEP@ $step @STOP@ [expr {$start + $full + 3e-6}]]]
    set output [exec ngspice -b $deck 2>@1]
    set results {}
    set index 0
    foreach point $points {
        set context "second bench of [lindex $point 0]__[lindex $point 1] at $corner, point $index"
        set record [measure::one $output POINT$index $context]
        lappend results [list [expr {[measure::number $record delay $context] * 1e9}] \
            [expr {[measure::number $record slew $context] * 1e9}]]
        incr index
    }
    return $results
}

# Within 5% or 2 ps, the specification's bound for Liberty against ngspice.
proc step_test::within {table bench} {
    expr {abs($table - $bench) <= max(0.05 * abs($bench), 0.002)}
}

test step-within-1 "5% of the bench passes, just past it fails, in both senses" -body {
    list [step_test::within 104.9 100] [step_test::within 95.1 100] [step_test::within 105.1 100] [step_test::within 94.9 100]
} -result {1 1 0 0}

test step-within-2 "at 10 ps, 2 ps passes although it is past 5%, and just past 2 ps fails" -body {
    list [step_test::within 0.0119 0.0100] [step_test::within 0.0081 0.0100] [step_test::within 0.0121 0.0100] [step_test::within 0.0079 0.0100]
} -result {1 1 0 0}

test step-bench-1 "a cell with a side input is refused, since the bench would leave it floating" -body {
    step_test::bench tt_025C_0v30 {{rr12t nand2_1 A Y 1}} 100 0.0005 0.2e-9
} -returnCodes error -result {the second bench drives one input and loads one output, and rr12t__nand2_1 has B too}

test step-arc-1 "an arc that the cell function does not have fails" -body {
    step_test::arc rr12t__inv_2 B Y
} -returnCodes error -result {rr12t__inv_2 has no arc from B to Y}

test step-arc-2 "a buffer's output edge follows its input, an inverter's opposes it" -body {
    list [step_test::input_rising [step_test::arc rr12t__buf_2 A X] 1] [step_test::input_rising [step_test::arc rr12t__inv_2 A Y] 1]
} -result {1 0}

test step-entry-1 "a grid point that the table does not hold fails" -body {
    step_test::entry rr12t tt_025C_0v30 inv_2 A Y cell_rise 101 0.0005
} -returnCodes error -result {cell_rise of rr12t__inv_2 has no entry at 101 ns and 0.0005 pF}

# INV_2 AT THE FASTEST SLEW AND LIGHTEST LOAD AT 0.30 V
# A largest step of 0.2 ns puts over 200 points on each output edge here.
file mkdir $step_test::work
set step_test::points {}
foreach library {rr12t rrsrc} {
    foreach out_rising {1 0} {
        lappend step_test::points [list $library inv_2 A Y $out_rising]
    }
}
set step_test::status [catch {step_test::bench tt_025C_0v30 $step_test::points 100 0.0005 0.2e-9} step_test::found]
foreach point $step_test::points figures $step_test::found {
    lassign $point library cell pin output out_rising
    set edge [char::edge_words $out_rising]
    test step-fine-$library-$edge "${library}__inv_2 A to Y $edge at tt_025C_0v30, 100 ns and 0.0005 pF: the table's delay and transition within 5% or 2 ps of a bench with a 0.2 ns step" -body {
        if {$step_test::status} {
            error $step_test::found
        }
        lassign $figures delay slew
        set table_delay [step_test::entry $library tt_025C_0v30 inv_2 A Y cell_$edge 100 0.0005]
        set table_slew [step_test::entry $library tt_025C_0v30 inv_2 A Y ${edge}_transition 100 0.0005]
        if {[step_test::within $table_delay $delay] && [step_test::within $table_slew $slew]} {
            return ok
        }
        format "table delay %.4g ns and transition %.4g ns, bench %.4g ns and %.4g ns" $table_delay $table_slew $delay $slew
    } -result ok
}

# STEP HALVING AT THE FASTEST POINT OF EACH CORNER
# The fastest point is the least transition at the first slew and first load
# of any arc of the committed Liberty of either library. Candidates are
# {transition library cell pin output out_rising}.
proc step_test::least {candidates} {
    if {![llength $candidates]} {
        error "no candidate point"
    }
    set best [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[lindex $candidate 0] < [lindex $best 0]} {
            set best $candidate
        }
    }
    return $best
}

proc step_test::candidates {corner} {
    set found {}
    foreach library {rr12t rrsrc} {
        set parsed [libparse::load [file join $::root lib ${library}__$corner.lib]]
        foreach cell [libparse::cells $parsed] {
            foreach pin [libparse::pins $cell] {
                foreach {related timing} [libparse::timings $pin] {
                    foreach edge {rise fall} out_rising {1 0} {
                        set table [libparse::table $timing ${edge}_transition]
                        set name [string range [dict get $cell name] [string length ${library}__] end]
                        lappend found [list [lindex [dict get $table values] 0 0] $library $name $related \
                            [dict get $pin name] $out_rising]
                    }
                }
            }
        }
    }
    return $found
}

# A script run with both step counts of the characteriser doubled. The counts
# are put back as they were, also when the script fails.
proc step_test::doubled {script} {
    set saved [list $char::steps_per_edge $char::steps_per_window]
    set char::steps_per_edge [expr {2 * $char::steps_per_edge}]
    set char::steps_per_window [expr {2 * $char::steps_per_window}]
    set status [catch {uplevel 1 $script} message options]
    lassign $saved char::steps_per_edge char::steps_per_window
    return -options $options $message
}

# The point as the characteriser runs it, and again with both step bounds
# doubled in count, which halves the largest step.
proc step_test::halved {corner library cell pin output out_rising} {
    variable work
    set name ${library}__$cell
    set spec [dict merge [cells::get $name] [list name $name]]
    set found [corners::get [file join $::root signoff $library.limits.toml] $corner]
    set deck [file join $work halving.$corner.sp]
    char::write_file $deck [char::deck $spec $found [file join $::root build extracted $name.spice]]
    set arc [arc $name $pin $output]
    set rising [input_rising $arc $out_rising]
    set slew [lindex [dict get $found slews] 0]
    set load [lindex [dict get $found loads] 0]
    set side [lindex [dict get $arc sides] 0]
    set session [spice::start $deck [file join $work halving.$corner.log]]
    set status [catch {
        set results [list [char::point $session $spec $found $arc $side $rising $slew $load]]
        lappend results [doubled {char::point $session $spec $found $arc $side $rising $slew $load}]
    } message options]
    spice::stop $session
    if {$status} {
        return -options $options $message
    }
    return $results
}

# Halving the step moves a delay or transition by at most 1% or 0.5 ps.
proc step_test::steady {first second} {
    expr {abs($second - $first) <= max(0.01 * abs($first), 0.5e-12)}
}

test step-least-1 "the least transition wins in either order" -body {
    list [lindex [step_test::least {{2.0 a} {1.5 b}}] 1] [lindex [step_test::least {{1.5 b} {2.0 a}}] 1]
} -result {b b}

test step-least-2 "no candidate fails" -body {
    step_test::least {}
} -returnCodes error -result {no candidate point}

test step-doubled-1 "the step counts are doubled inside and put back after a failure" -body {
    set inside {}
    set failed [catch {step_test::doubled {
        set inside [list $char::steps_per_edge $char::steps_per_window]
        error "a point failed"
    }} message]
    list $inside $failed $message $char::steps_per_edge $char::steps_per_window
} -result {{20 2000} 1 {a point failed} 10 1000}

test step-steady-1 "a move just within 1% holds and one just past it does not, both senses" -body {
    list [step_test::steady 100e-9 100.9e-9] [step_test::steady 100e-9 99.1e-9] \
        [step_test::steady 100e-9 101.1e-9] [step_test::steady 100e-9 98.9e-9]
} -result {1 1 0 0}

test step-steady-2 "under 50 ps, 0.5 ps holds and just past it does not" -body {
    list [step_test::steady 10e-12 10.4e-12] [step_test::steady 10e-12 10.6e-12]
} -result {1 0}

foreach corner {tt_025C_1v80 ss_100C_1v60 tt_025C_0v30 ss_025C_0v30} {
    test step-halving-$corner "at the fastest point of $corner, halving the characteriser's step moves its delay and transition by at most 1% or 0.5 ps" -body {
        lassign [step_test::least [step_test::candidates $corner]] transition library cell pin output out_rising
        lassign [step_test::halved $corner $library $cell $pin $output $out_rising] first second
        set report [format "%s__%s %s to %s %s: step %.3g s then %.3g s, delay %.5g then %.5g ns, transition %.5g then %.5g ns" \
            $library $cell $pin $output [char::edge_words $out_rising] [dict get $first step] [dict get $second step] \
            [expr {[dict get $first delay] * 1e9}] [expr {[dict get $second delay] * 1e9}] \
            [expr {[dict get $first slew] * 1e9}] [expr {[dict get $second slew] * 1e9}]]
        puts $report
        if {[dict get $second step] <= 0.5 * [dict get $first step]
                && [step_test::steady [dict get $first delay] [dict get $second delay]]
                && [step_test::steady [dict get $first slew] [dict get $second slew]]} {
            return ok
        }
        return $report
    } -result ok
}
