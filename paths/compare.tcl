# Reading OpenSTA and ngspice arrivals along the chain and judging them.

namespace eval path {
    variable limits {stage 10.0 path 5.0}
    # Room for rounding, so a figure of exactly 10% is judged as 10%.
    variable rounding 1e-9
}

proc path::edge_word {rising} {
    return [expr {$rising ? "rise" : "fall"}]
}

proc path::edge_mark {rising} {
    return [expr {$rising ? "^" : "v"}]
}

# OPENSTA REPORT
# Every line of the report must be one that is expected, so a warning, an
# error or a changed layout stops the test. Returns the arrivals and slews in
# ns at the input and at each stage output.
proc path::read_report {text in_rising} {
    variable stages
    set count [llength $stages]
    set expected [list [list in in [edge_mark $in_rising]]]
    set index 0
    foreach stage $stages {
        incr index
        set cell [dict get $stage cell]
        lappend expected [list [instance $index]/[output $cell] $cell [edge_mark [out_rising $index $in_rising]]]
    }
    lappend expected [list out out [edge_mark [out_rising $count $in_rising]]]

    set rows {}
    set seen {}
    set units {}
    set state before
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$trimmed eq ""} {
            continue
        }
        switch -regexp -matchvar match -- $trimmed {
            {^Startpoint: in \(input port\)$} -
            {^Endpoint: out \(output port\)$} -
            {^Path Group: unconstrained$} -
            {^Path Type: max$} -
            {^\(Path is unconstrained\)$} {
                if {[dict exists $seen $trimmed]} {
                    error "OpenSTA report has a second '$trimmed'"
                }
                dict set seen $trimmed 1
            }
            {^Slew\s+Delay\s+Time\s+Description$} {
                if {$state ne "before"} {
                    error "OpenSTA report has a second path header"
                }
                set state header
            }
            {^-+$} {
                switch -- $state {
                    header {set state rows}
                    arrival {set state after}
                    default {error "OpenSTA report has a rule line out of place"}
                }
            }
            {^(-?[0-9]+\.[0-9]+)\s+(-?[0-9]+\.[0-9]+)\s+([v^])\s+input external delay$} {
                if {$state ne "rows" || [llength $rows]} {
                    error "OpenSTA report has the input external delay out of place"
                }
                lassign $match -> delay time mark
                if {$delay != 0 || $time != 0 || $mark ne [edge_mark $in_rising]} {
                    error "OpenSTA report has '$trimmed' where a zero input external delay on [edge_mark $in_rising] was expected"
                }
            }
            {^(-?[0-9]+\.[0-9]+)\s+(-?[0-9]+\.[0-9]+)\s+(-?[0-9]+\.[0-9]+)\s+([v^])\s+(\S+)\s+\((\S+)\)$} {
                if {$state ne "rows"} {
                    error "OpenSTA report has a path row out of place: '$trimmed'"
                }
                lassign $match -> slew delay time mark pin cell
                lappend rows [list $pin $cell $mark $slew $time]
            }
            {^(-?[0-9]+\.[0-9]+)\s+data arrival time$} {
                if {$state ne "rows"} {
                    error "OpenSTA report has the data arrival time out of place"
                }
                set arrival [lindex $match 1]
                set state arrival
            }
            {^(time|capacitance|resistance|voltage|current|power|distance)\s+(\S+)$} {
                dict set units [lindex $match 1] [lindex $match 2]
            }
            default {
                error "OpenSTA report has an unparsed line: '$trimmed'"
            }
        }
    }
    if {$state ne "after"} {
        error "OpenSTA report has no complete path"
    }
    foreach line {"Startpoint: in (input port)" "Endpoint: out (output port)"} {
        if {![dict exists $seen $line]} {
            error "OpenSTA report has no '$line'"
        }
    }
    foreach {unit value} {time 1ns capacitance 1pF} {
        if {![dict exists $units $unit] || [dict get $units $unit] ne $value} {
            error "OpenSTA report does not give $unit in $value"
        }
    }
    if {[llength $rows] != [llength $expected]} {
        error "OpenSTA report has [llength $rows] path rows, expected [llength $expected]"
    }
    set arrivals {}
    set slews {}
    foreach row $rows want $expected {
        lassign $row pin cell mark slew time
        lassign $want want_pin want_cell want_mark
        if {$pin ne $want_pin || $cell ne $want_cell || $mark ne $want_mark} {
            error "OpenSTA report has '$mark $pin ($cell)' where '$want_mark $want_pin ($want_cell)' was expected"
        }
        lappend arrivals $time
        lappend slews $slew
    }
    if {[lindex $arrivals 0] != 0 || [lindex $arrivals end] != [lindex $arrivals end-1] || $arrival != [lindex $arrivals end]} {
        error "OpenSTA report arrivals do not start at 0 and end at the data arrival time"
    }
    return [dict create arrivals [lrange $arrivals 0 end-1] slews [lrange $slews 0 end-1]]
}

# NGSPICE RECORD
# The record holds the delay dK of each stage and the last level vK of the
# input (K = 0) and of each stage output. Returns arrivals in ns from the
# input's 50% time, or the first node that has not settled.
proc path::read_record {text vdd in_rising context} {
    variable stages
    set record [measure::one $text PATH $context]
    set count [llength $stages]
    for {set index 0} {$index <= $count} {incr index} {
        set level [measure::number $record v$index $context]
        set target [expr {[out_rising $index $in_rising] ? $vdd : 0.0}]
        if {abs($level - $target) > 0.1 * $vdd} {
            return [dict create settled 0 node [net $index] level $level]
        }
    }
    set arrivals [list 0.0]
    for {set index 1} {$index <= $count} {incr index} {
        lappend arrivals [expr {[lindex $arrivals end] + [measure::number $record d$index $context] * 1e9}]
    }
    return [dict create settled 1 arrivals $arrivals]
}

# COMPARISON
proc path::delays {arrivals} {
    set found {}
    foreach before [lrange $arrivals 0 end-1] after [lrange $arrivals 1 end] {
        lappend found [expr {$after - $before}]
    }
    return $found
}

proc path::error_percent {found reference what} {
    foreach value [list $found $reference] {
        if {![measure::finite $value]} {
            error "$what: '$value' is not a number"
        }
    }
    if {$reference <= 0} {
        error "$what: the ngspice delay of $reference ns is not positive, so no error can be taken"
    }
    return [expr {100.0 * ($found - $reference) / $reference}]
}

# Position of the largest error by size, the first on a tie.
proc path::worst {errors} {
    if {![llength $errors]} {
        error "no stage error to choose from"
    }
    set best -1
    set largest -Inf
    set index 0
    foreach value $errors {
        if {![measure::finite $value]} {
            error "stage error '$value' is not a number"
        }
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
            set best $index
        }
        incr index
    }
    return $best
}

# Both arrival lists run from the input to the last stage output, in ns.
proc path::compare {sta spice} {
    variable stages
    set count [llength $stages]
    foreach {name list} [list OpenSTA $sta ngspice $spice] {
        if {[llength $list] != $count + 1} {
            error "$name gives [llength $list] arrivals for a chain of $count stages"
        }
    }
    set found {}
    set errors {}
    set index 0
    foreach timed [delays $sta] simulated [delays $spice] stage $stages {
        incr index
        set error [error_percent $timed $simulated "stage $index"]
        lappend errors $error
        lappend found [dict create stage $index cell [dict get $stage cell] pin [dict get $stage pin] \
            sta $timed spice $simulated error $error]
    }
    set timed [expr {[lindex $sta end] - [lindex $sta 0]}]
    set simulated [expr {[lindex $spice end] - [lindex $spice 0]}]
    return [dict create stages $found worst [expr {[worst $errors] + 1}] \
        path [dict create sta $timed spice $simulated error [error_percent $timed $simulated path]]]
}

# MISSES
# One line per miss: corner, input edge, stage, cell and the error found.
proc path::read_misses {text} {
    variable stages
    variable settings
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(rise|fall)\s+([0-9]+)\s+(\S+)\s+([-+]?[0-9]+(?:\.[0-9]+)?)%$} $line -> corner edge stage cell figure]} {
            error "misses line $number: cannot read '$line'"
        }
        if {![dict exists $settings $corner]} {
            error "misses line $number: the path test has no corner $corner"
        }
        set stage [scan $stage %d]
        if {$stage < 1 || $stage > [llength $stages]} {
            error "misses line $number: the chain has no stage $stage"
        }
        set chain_cell [dict get [lindex $stages [expr {$stage - 1}]] cell]
        if {$cell ne $chain_cell} {
            error "misses line $number: stage $stage is $chain_cell, not $cell"
        }
        set key [list $corner $edge $stage]
        foreach miss $found {
            if {[dict get $miss key] eq $key} {
                error "misses line $number: $corner $edge stage $stage is listed twice"
            }
        }
        lappend found [dict create key $key cell $cell figure $figure]
    }
    return $found
}

proc path::listed {misses corner edge stage} {
    foreach miss $misses {
        if {[dict get $miss key] eq [list $corner $edge $stage]} {
            return $miss
        }
    }
    return {}
}

proc path::within {error limit} {
    variable rounding
    return [expr {abs($error) <= $limit + $rounding}]
}

# Judges one comparison against the limits and the list of misses. Returns
# whether it passed, the listed misses it met and the failures.
proc path::judge {comparison corner edge misses {limits ""}} {
    if {$limits eq ""} {
        set limits $path::limits
    }
    set stage_limit [dict get $limits stage]
    set path_limit [dict get $limits path]
    set notes {}
    set failures {}
    foreach stage [dict get $comparison stages] {
        set index [dict get $stage stage]
        set error [dict get $stage error]
        set what "$corner $edge stage $index [dict get $stage cell] [format %+.2f%% $error]"
        set miss [listed $misses $corner $edge $index]
        set inside [within $error $stage_limit]
        if {!$inside && [llength $miss]} {
            lappend notes "listed miss: $what (listed [dict get $miss figure]%)"
        } elseif {!$inside} {
            lappend failures "$what is past $stage_limit% and not listed"
        } elseif {[llength $miss]} {
            lappend failures "$what is within $stage_limit% but listed as a miss of [dict get $miss figure]%"
        }
    }
    set error [dict get $comparison path error]
    if {![within $error $path_limit]} {
        lappend failures "$corner $edge path [format %+.2f%% $error] is past $path_limit%"
    }
    return [dict create passed [expr {![llength $failures]}] notes $notes failures $failures]
}

# TABLE
proc path::table {corner edge comparison} {
    set lines [list "$corner, input $edge" \
        [format "%-6s %-15s %-4s %12s %12s %9s" stage cell pin "OpenSTA ns" "ngspice ns" error]]
    foreach stage [dict get $comparison stages] {
        lappend lines [format "%-6s %-15s %-4s %12.1f %12.1f %+8.2f%%" [dict get $stage stage] [dict get $stage cell] \
            [dict get $stage pin] [dict get $stage sta] [dict get $stage spice] [dict get $stage error]]
    }
    set path [dict get $comparison path]
    lappend lines [format "%-6s %-15s %-4s %12.1f %12.1f %+8.2f%%" path "" "" [dict get $path sta] [dict get $path spice] [dict get $path error]]
    set worst [lindex [dict get $comparison stages] [dict get $comparison worst]-1]
    lappend lines [format "worst stage %d, %s %+.2f%%" [dict get $worst stage] [dict get $worst cell] [dict get $worst error]]
    return [join $lines \n]
}
