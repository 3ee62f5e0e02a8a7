namespace eval supply {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable processes {tt ss ff sf fs}
    variable temp 25
    variable lowest 0.05
    variable highest 0.80
    variable step 0.005
    variable confirm 4   ;# steps above the first pass that must also pass
    variable report_name doc/supply_report.md
}
source [file join $supply::root char characterise.tcl]
source [file join $supply::root char provenance.tcl]

# SEARCH
proc supply::at {lowest step index} {
    return [expr {round(($lowest + $index * $step) * 1e6) / 1e6}]
}

proc supply::works {predicate supply} {
    set answer [{*}$predicate $supply]
    if {![string is boolean -strict $answer]} {
        error "the check at $supply V gave '$answer', which is not a yes or no"
    }
    return [expr {$answer ? 1 : 0}]
}

# Scans up from the lowest supply and stops at the first that works, then
# checks the next steps, so a cell that fails again just above is caught.
proc supply::search {predicate lowest highest step {confirm 4}} {
    foreach {name value} [list lowest $lowest highest $highest step $step] {
        if {![measure::finite $value]} {
            error "$name supply '$value' is not a number"
        }
    }
    if {$step <= 0} {
        error "step '$step' is not positive"
    }
    if {$lowest <= 0 || $lowest > $highest} {
        error "supply range $lowest to $highest V is empty or not positive"
    }
    if {![string is integer -strict $confirm] || $confirm < 0} {
        error "confirm count '$confirm' is not a whole number"
    }

    set last [expr {int(floor(($highest - $lowest) / $step + 1e-9))}]
    set calls 0
    for {set index 0} {$index <= $last} {incr index} {
        set supply [at $lowest $step $index]
        incr calls
        if {![works $predicate $supply]} {
            continue
        }
        set failing {}
        set top [expr {min($index + $confirm, $last)}]
        for {set above [expr {$index + 1}]} {$above <= $top} {incr above} {
            set next [at $lowest $step $above]
            incr calls
            if {![works $predicate $next]} {
                lappend failing $next
            }
        }
        set status [expr {[llength $failing] ? "nonmonotonic" : "found"}]
        return [dict create status $status supply $supply failing $failing calls $calls]
    }
    return [dict create status never supply {} failing {} calls $calls]
}

# Figures map each corner to its search result. The row figure is the largest
# supply, and a corner that never works or is non-monotonic marks the row.
proc supply::worst {figures} {
    if {![dict size $figures]} {
        error "no corner to choose from"
    }
    set never {}
    set odd 0
    set largest -Inf
    set corners {}
    dict for {corner result} $figures {
        set status [dict get $result status]
        switch -- $status {
            never {
                lappend never $corner
                continue
            }
            nonmonotonic {set odd 1}
            found {}
            default {error "corner $corner has an unknown status '$status'"}
        }
        set supply [dict get $result supply]
        if {![measure::finite $supply]} {
            error "corner $corner has a supply '$supply' that is not a number"
        }
        if {$supply > $largest} {
            set largest $supply
            set corners [list $corner]
        } elseif {$supply == $largest} {
            lappend corners $corner
        }
    }
    if {[llength $never]} {
        return [dict create status never supply {} corners $never]
    }
    return [dict create status [expr {$odd ? "nonmonotonic" : "found"}] supply $largest corners $corners]
}

# NGSPICE CHECK
proc supply::functions {session cell corner supply} {
    set context "[dict get $cell name] at [dict get $corner name], [format %.3f $supply] V"
    spice::command $session "alter vdd dc = $supply"
    set text [spice::command $session "op\necho SUPPLY vdd=\$&v(vdd)\ndestroy all"]
    set applied [measure::number [measure::one $text SUPPLY $context] vdd $context]
    if {abs($applied - $supply) > 1e-6} {
        error "$context: the supply reads [format %.6g $applied] V after the change"
    }
    lassign [char::levels $session $cell [dict replace $corner vdd $supply]] levels faults
    return [list [expr {![llength $faults]}] $faults]
}

proc supply::check {session cell corner supply} {
    variable failures
    lassign [functions $session $cell $corner $supply] works faults
    if {!$works} {
        dict set failures $supply $faults
    }
    return $works
}

proc supply::run {name process netlist result} {
    variable root
    variable processes
    variable temp
    variable lowest
    variable highest
    variable step
    variable confirm
    if {$process ni $processes} {
        error "no process corner named '$process'; the corners are $processes"
    }
    if {![file readable $netlist]} {
        error "$name at $process: netlist $netlist cannot be read"
    }
    set cell [dict merge [cells::get $name] [list name $name]]
    set corner [dict create name [format %s_%03dC $process $temp] process $process temp $temp vdd $highest]

    set work "[file rootname $result].work"
    file mkdir $work
    set deck [file join $work deck.sp]
    set channel [open $deck w]
    puts -nonewline $channel [char::deck $cell $corner $netlist]
    close $channel

    variable failures {}
    set started [clock milliseconds]
    set session [spice::start $deck [file join $work ngspice.log]]
    set status [catch {
        set found [search [list supply::check $session $cell $corner] $lowest $highest $step $confirm]
    } message options]
    spice::stop $session
    if {$status} {
        return -options $options $message
    }

    # The failing check one step below the answer is the limiting state.
    if {[dict get $found status] eq "never"} {
        set below $highest
    } else {
        set below [at [dict get $found supply] -$step 1]
    }
    set limit {}
    if {[dict exists $failures $below]} {
        set limit [dict get $failures $below]
    }

    lassign [provenance::of $root] commit dirty
    set figures [dict merge $found [dict create cell $name process $process temp $temp \
        limit $limit commit $commit dirty $dirty]]
    puts "$name at $process: [dict get $found status] [dict get $found supply], [dict get $found calls] checks, [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    set channel [open $result w]
    puts $channel "# Written by vddmin/supply.tcl."
    puts $channel [list set figures $figures]
    close $channel
}

# REPORT
proc supply::load {path} {
    variable processes
    if {![file readable $path]} {
        error "result $path cannot be read"
    }
    set reader [interp create -safe]
    set status [catch {
        $reader eval [char::read_file $path]
        $reader eval {set figures}
    } figures]
    interp delete $reader
    if {$status} {
        error "result $path cannot be read: $figures"
    }
    foreach key {cell process status supply failing commit dirty limit} {
        if {[catch {dict exists $figures $key} present] || !$present} {
            error "result $path has no $key"
        }
    }
    set status [dict get $figures status]
    if {$status ni {found nonmonotonic never}} {
        error "result $path has an unknown status '$status'"
    }
    set supply [dict get $figures supply]
    if {$status ne "never" && ![measure::finite $supply]} {
        error "result $path has a supply '$supply' that is not a number"
    }
    if {![string is boolean -strict [dict get $figures dirty]]} {
        error "result $path has a dirty flag '[dict get $figures dirty]' that is not a yes or no"
    }
    if {[dict get $figures process] ni $processes} {
        error "result $path has an unknown process '[dict get $figures process]'"
    }
    return $figures
}

proc supply::shown {path} {
    variable root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return [file tail $full]
}

proc supply::millivolts {supply} {
    return [expr {round($supply * 1000)}]
}

proc supply::entry {result} {
    variable highest
    switch -- [dict get $result status] {
        found {return [millivolts [dict get $result supply]]}
        never {return "above [millivolts $highest]"}
        nonmonotonic {return "[millivolts [dict get $result supply]] (non-monotonic)"}
    }
}

proc supply::table {results} {
    variable processes
    set cells {}
    foreach result $results {
        set name [dict get $result cell]
        set process [dict get $result process]
        if {[dict exists $cells $name $process]} {
            error "two results for $name at $process"
        }
        dict set cells $name $process $result
    }
    set lines [list "| Cell | [join $processes { | }] | All five corners |" \
        "| --- |[string repeat { ---: |} [llength $processes]] ---: |"]
    foreach name [lsort [dict keys $cells]] {
        set row [list $name]
        foreach process $processes {
            if {![dict exists $cells $name $process]} {
                error "no result for $name at $process"
            }
            lappend row [entry [dict get $cells $name $process]]
        }
        set worst [worst [dict get $cells $name]]
        set figure [entry $worst]
        if {[dict get $worst status] ne "never"} {
            append figure " ([join [dict get $worst corners] {, }])"
        }
        lappend row $figure
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc supply::limits {results} {
    variable highest
    variable step
    set lines [list "| Cell | Corner | Supply (mV) | Check that fails |" "| --- | --- | ---: | --- |"]
    set cells {}
    foreach result $results {
        dict set cells [dict get $result cell] [dict get $result process] $result
    }
    foreach name [lsort [dict keys $cells]] {
        set worst [worst [dict get $cells $name]]
        foreach process [dict get $worst corners] {
            set result [dict get $cells $name $process]
            set limit [dict get $result limit]
            if {[dict get $result status] eq "never"} {
                set below [millivolts $highest]
            } else {
                set below [millivolts [expr {[dict get $result supply] - $step}]]
            }
            if {![llength $limit]} {
                set limit [list "none, it functions at the lowest supply searched"]
                set below -
            }
            lappend lines "| $name | $process | $below | [join $limit {; }] |"
        }
    }
    return [join $lines \n]
}

proc supply::odd {results} {
    set notes {}
    foreach result $results {
        if {[dict get $result status] ne "nonmonotonic"} {
            continue
        }
        set failing {}
        foreach supply [dict get $result failing] {
            lappend failing [millivolts $supply]
        }
        lappend notes "- [dict get $result cell] at [dict get $result process] works at [millivolts [dict get $result supply]] mV and fails again at [join $failing {, }] mV."
    }
    return $notes
}

proc supply::report {out paths} {
    variable processes
    variable temp
    variable lowest
    variable highest
    variable step
    variable confirm
    set results {}
    foreach path [lsort $paths] {
        lappend results [load $path]
    }
    if {![llength $results]} {
        error "no results to report"
    }
    set table [table $results]
    set sources [provenance::sources $results]

    set text [list \
        "<!-- Generated by vddmin/supply.tcl; do not edit. -->" \
        "# Lowest functional supply" \
        "" \
        "We find the lowest supply at which each rrsrc logic cell still gives correct static levels, at the five process corners ([join $processes {, }]) and $temp C. A cell functions at a supply when the output of every input state settles within 10% of the right rail, which is the static level check of the characteriser (char::levels) on the extracted netlist with the kit's combined models and `.option gmin=1e-15`." \
        "" \
        "The make target supply runs `tclsh vddmin/supply.tcl run CELL PROCESS NETLIST RESULT` once per cell and corner and then `tclsh vddmin/supply.tcl report [shown $out] RESULT...`. The results were computed at [join $sources { and at }]." \
        "" \
        "## Method" \
        "" \
        "- One ngspice session per cell and corner loads the models once. The supply is changed inside the session with `alter vdd dc`, and each step reads v(vdd) back before the levels are checked. The input levels follow the supply." \
        "- We scan up from [millivolts $lowest] mV in [millivolts $step] mV steps to [millivolts $highest] mV and stop at the first supply that functions. The next $confirm steps must function too, otherwise the corner is reported as non-monotonic." \
        "- A cell that does not function at any step up to [millivolts $highest] mV is reported as above [millivolts $highest] mV." \
        "- The figure for all five corners is the largest of the row, and the corner that sets it is named." \
        "" \
        "## Results" \
        "" \
        "Lowest functional supply in mV at $temp C:" \
        "" \
        $table \
        "" \
        "The check that fails one step below the row figure shows what limits each cell:" \
        "" \
        [limits $results] \
    ]
    set notes [odd $results]
    if {[llength $notes]} {
        lappend text "" "## Non-monotonic corners" "" {*}$notes
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $text \n]
    close $channel
}

proc supply::main {argv} {
    set usage "usage: tclsh vddmin/supply.tcl run CELL PROCESS NETLIST RESULT | report REPORT RESULT..."
    switch -- [lindex $argv 0] {
        run {
            if {[llength $argv] != 5} {
                error $usage
            }
            run {*}[lrange $argv 1 end]
        }
        report {
            if {[llength $argv] < 3} {
                error $usage
            }
            report [lindex $argv 1] [lrange $argv 2 end]
        }
        default {error $usage}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {supply::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
