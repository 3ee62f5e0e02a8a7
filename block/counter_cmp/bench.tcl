# Usage: tclsh block/counter_cmp/bench.tcl run CORNER NETLIST OUT_DIR ?-period NS? ?-points N? ?-cycles N?

namespace eval counter_bench {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cell counter_cmp
    variable bits 8
    variable limits [file join $root signoff rr12t.limits.toml]
    variable period 500000       ;# ns
    variable points 20000        ;# time points of one run
    variable rise 0.01           ;# of the period, every input edge
    variable control_delay 0.25  ;# rst_n and en, after the edge before theirs
    variable target_lead 0.05    ;# target, before its own edge
    variable sample_delay 0.9    ;# after the cycle's edge
    variable load 0.005          ;# pF on each output
    variable low_fraction 0.1
    variable high_fraction 0.9
    variable unchecked 2

    # CYCLE TABLE
    # rst_n, en and target as the rising edge of the cycle sees them; the
    # count after that edge is compared with target in the same cycle. Two
    # unchecked resets, a checked one with en high, targets one bit off the
    # count (bits 0, 7, 4 and 6), three cycles of en low, the carry into
    # bit 4, and a reset in mid-count.
    variable table {
        {0 0 0x00}
        {0 0 0x00}
        {0 1 0x00}
        {1 1 0x01}
        {1 1 0x03}
        {1 1 0x03}
        {1 1 0x84}
        {1 0 0x04}
        {1 0 0x14}
        {1 0 0x04}
        {1 1 0x00}
        {1 1 0x00}
        {1 1 0x07}
        {1 1 0x00}
        {1 1 0x00}
        {1 1 0x00}
        {1 1 0x00}
        {1 1 0x0c}
        {1 1 0x00}
        {1 1 0x00}
        {1 1 0x00}
        {1 1 0x10}
        {1 1 0x00}
        {0 1 0x00}
        {1 1 0x41}
        {1 1 0x02}
        {1 1 0x00}
        {1 0 0x00}
    }
}
source [file join $counter_bench::root char corners.tcl]
source [file join $counter_bench::root char spice.tcl]

# MODEL
proc counter_bench::next_count {count rst_n en} {
    if {!$rst_n} {
        return 0
    }
    if {$count eq "x"} {
        return x
    }
    if {$en} {
        return [expr {($count + 1) % (1 << $counter_bench::bits)}]
    }
    return $count
}

# One entry a cycle: empty for an unchecked cycle, else the count and match.
proc counter_bench::expected {table} {
    variable unchecked
    set count x
    set cycle 0
    set found {}
    foreach row $table {
        lassign $row rst_n en target
        set count [next_count $count $rst_n $en]
        if {$cycle < $unchecked} {
            lappend found {}
        } elseif {$count eq "x"} {
            error "cycle $cycle is checked but the table has not reset the count by then"
        } else {
            lappend found [list $count [expr {$count == $target}]]
        }
        incr cycle
    }
    return $found
}

# LEVEL RULE
# Below 10% of the supply is 0, above 90% is 1; anything between fails.
proc counter_bench::level {volts vdd} {
    variable low_fraction
    variable high_fraction
    if {![string is double -strict $volts]} {
        error "'$volts' is not a voltage"
    }
    if {$volts < $low_fraction * $vdd} {
        return 0
    }
    if {$volts > $high_fraction * $vdd} {
        return 1
    }
    error [format "%.4f V is not at a rail (below %.4f V or above %.4f V)" \
        $volts [expr {$low_fraction * $vdd}] [expr {$high_fraction * $vdd}]]
}

# TIMES
# Cycle k starts at the rising edge (k + 1) * period, so the circuit has a
# full low phase before the first edge.
proc counter_bench::edge {cycle period} {
    return [expr {($cycle + 1) * $period}]
}

proc counter_bench::stop_time {table period} {
    return [edge [llength $table] $period]
}

proc counter_bench::sample_time {cycle period} {
    variable sample_delay
    return [expr {[edge $cycle $period] + $sample_delay * $period}]
}

proc counter_bench::checked {table} {
    set cycles {}
    set cycle 0
    foreach entry [expected $table] {
        if {[llength $entry]} {
            lappend cycles $cycle
        }
        incr cycle
    }
    return $cycles
}

proc counter_bench::signals {} {
    variable bits
    set names {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend names count_$bit
    }
    lappend names match
    return $names
}

# STIMULUS
# Each change is a ramp of the rise time from its start. rst_n and en move a
# quarter period after the edge before theirs, once the master has closed;
# target moves after the last sample and before its own edge.
proc counter_bench::ramp {points start from to rise} {
    lappend points $start $from [expr {$start + $rise}] $to
    return $points
}

proc counter_bench::waveforms {table period vdd} {
    variable bits
    variable rise
    variable control_delay
    variable target_lead
    set ramp_time [expr {$rise * $period}]

    set clock {0 0}
    for {set cycle 0} {$cycle < [llength $table]} {incr cycle} {
        set start [edge $cycle $period]
        set clock [ramp $clock $start 0 $vdd $ramp_time]
        set clock [ramp $clock [expr {$start + $period / 2.0}] $vdd 0 $ramp_time]
    }
    set waves [dict create clk $clock]

    set names {rst_n en}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend names target_$bit
    }
    set previous {}
    set cycle 0
    foreach row $table {
        lassign $row rst_n en target
        set values [list $rst_n $en]
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend values [expr {($target >> $bit) & 1}]
        }
        foreach name $names value $values old $previous {
            set volts [expr {$value * $vdd}]
            if {$cycle == 0} {
                dict set waves $name [list 0 $volts]
                continue
            }
            if {$value == $old} {
                continue
            }
            if {[string match target_* $name]} {
                set start [expr {[edge $cycle $period] - $target_lead * $period}]
            } else {
                set start [expr {[edge [expr {$cycle - 1}] $period] + $control_delay * $period}]
            }
            dict set waves $name [ramp [dict get $waves $name] $start [expr {$old * $vdd}] $volts $ramp_time]
        }
        set previous $values
        incr cycle
    }

    set stop [stop_time $table $period]
    dict for {name points} $waves {
        dict set waves $name [list {*}$points $stop [lindex $points end]]
    }
    return $waves
}

proc counter_bench::pwl {points} {
    set pairs {}
    foreach {time volts} $points {
        lappend pairs "[format %.10g $time]n [format %.10g $volts]"
    }
    set lines {}
    for {set index 0} {$index < [llength $pairs]} {incr index 6} {
        lappend lines [join [lrange $pairs $index [expr {$index + 5}]]]
    }
    return "pwl(\n+ [join $lines "\n+ "] )"
}

# NETLIST PORTS
proc counter_bench::ports {netlist} {
    variable cell
    if {![file readable $netlist]} {
        error "netlist $netlist cannot be read"
    }
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    set inside 0
    foreach line $lines {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            set found [lrange $line 2 end]
            set inside 1
        } elseif {$inside && [string index $line 0] eq "+"} {
            lappend found {*}[string range $line 1 end]
        } elseif {$inside} {
            return $found
        }
    }
    error "$netlist has no subcircuit $cell"
}

proc counter_bench::node {port} {
    variable bits
    if {$port eq "VDD"} {
        return vdd
    }
    if {$port eq "VSS"} {
        return 0
    }
    if {$port in {clk rst_n en match}} {
        return $port
    }
    if {[regexp {^(target|count)\[(\d+)\]$} $port -> bus bit] && $bit < $bits} {
        return ${bus}_$bit
    }
    error "the subcircuit has a port '$port' that the bench does not drive or load"
}

proc counter_bench::nodes {netlist} {
    variable bits
    set nodes [lmap port [ports $netlist] {node $port}]
    set required {vdd 0 clk rst_n en match}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend required target_$bit count_$bit
    }
    foreach name $required {
        if {$name ni $nodes} {
            error "$netlist: the subcircuit has no port for node $name"
        }
    }
    return $nodes
}

# DECK
# KLU takes about a third off the tt run against ngspice's default Sparse
# 1.3, and the samples agree to 0.2 uV.
proc counter_bench::deck {corner netlist table period} {
    variable cell
    variable load
    set vdd [dict get $corner vdd]
    set lines [list "* $cell at [dict get $corner name], written by block/counter_cmp/bench.tcl" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] [dict get $corner process]" \
        ".include [file normalize $netlist]" \
        ".option gmin=1e-15" \
        ".option klu" \
        ".option noinit" \
        ".temp [dict get $corner temp]" \
        "vdd vdd 0 $vdd"]
    dict for {name points} [waveforms $table $period $vdd] {
        lappend lines "v$name $name 0 [pwl $points]"
    }
    lappend lines "xdut [join [nodes $netlist]] $cell"
    foreach name [signals] {
        lappend lines "cload_$name $name 0 ${load}p"
    }
    lappend lines ".end"
    return [join $lines \n]\n
}

# One block of commands a checked cycle, each small enough for the pipe.
proc counter_bench::sample_commands {table period} {
    set blocks {}
    foreach cycle [checked $table] {
        set time [format %.10g [sample_time $cycle $period]]
        set commands {}
        foreach name [signals] {
            lappend commands "meas tran s${cycle}_$name find v($name) at=${time}n"
            lappend commands "echo SAMPLE $cycle $name \$&s${cycle}_$name"
        }
        lappend blocks [join $commands \n]
    }
    return $blocks
}

# CLOCK TO COUNT
# The first checked cycle in which count[0] rises, from the clock's crossing
# of half the supply to that of count[0], for the comparison with OpenSTA.
proc counter_bench::delay_cycle {table} {
    set previous {}
    set cycle 0
    foreach entry [expected $table] {
        if {[llength $entry] && [llength $previous]
                && ([lindex $previous 0] & 1) == 0 && ([lindex $entry 0] & 1) == 1} {
            return $cycle
        }
        set previous $entry
        incr cycle
    }
    error "no checked cycle of the table raises count\[0\] after a checked cycle"
}

proc counter_bench::delay_command {table period vdd} {
    set start [format %.10g [edge [delay_cycle $table] $period]]
    set half [format %.10g [expr {$vdd / 2.0}]]
    return "meas tran clock_to_count0 trig v(clk) val=$half td=${start}n rise=1\
        targ v(count_0) val=$half td=${start}n rise=1\necho DELAY \$&clock_to_count0"
}

# NGSPICE OUTPUT
# The run must reach its stop time within the point limit, every SAMPLE and
# END line must carry a number, and the report must give its counts. A cut
# run is named as such before the samples it could not give.
proc counter_bench::read_run {text stop limit cycles} {
    set found [dict create samples {}]
    set garbled {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^SAMPLE( |$)} $line]} {
            if {[regexp {^SAMPLE (\d+) (\w+) (\S+)$} $line -> cycle name value]
                    && [string is double -strict $value]} {
                dict set found samples "$cycle $name" $value
            } elseif {$garbled eq ""} {
                set garbled "ngspice output line $number is garbled: '$line'"
            }
        } elseif {[regexp {^END( |$)} $line]} {
            if {![regexp {^END (\S+)$} $line -> value] || ![string is double -strict $value]} {
                error "ngspice gave no end time of the transient: line $number is '$line'"
            }
            dict set found end [expr {$value * 1e9}]
        } elseif {[regexp {^DELAY( |$)} $line]} {
            if {![regexp {^DELAY (\S+)$} $line -> value] || ![string is double -strict $value] || $value <= 0} {
                error "ngspice gave no clock to count\[0\] delay: line $number is '$line'"
            }
            dict set found delay [expr {$value * 1e9}]
        } elseif {[regexp {^Transient timepoints = (\d+)$} $line -> value]} {
            dict set found points $value
        } elseif {[regexp {^Total analysis time \(seconds\) = (\S+)$} $line -> value]} {
            dict set found analysis $value
        } elseif {[regexp {^Total elapsed time \(seconds\) = (\S+)$} $line -> value]} {
            dict set found elapsed $value
        }
    }
    if {![dict exists $found end]} {
        error "ngspice gave no end time of the transient"
    }
    set end [dict get $found end]
    if {[regexp {condition met: stop|simulation interrupted} $text]} {
        error [format "ngspice stopped at its limit of %d time points at %.1f ns, short of the stop time %.1f ns" \
            $limit $end $stop]
    }
    if {$end < $stop * (1 - 1e-9)} {
        error [format "the transient ended at %.1f ns, short of the stop time %.1f ns" $end $stop]
    }
    if {$garbled ne ""} {
        error $garbled
    }
    foreach {key words} {points "count of time points" analysis "analysis time" elapsed "elapsed time"} {
        if {![dict exists $found $key] || ![string is double -strict [dict get $found $key]]} {
            error "ngspice reported no $words"
        }
    }
    if {![dict exists $found delay]} {
        error "ngspice gave no clock to count\[0\] delay"
    }
    foreach cycle $cycles {
        foreach name [signals] {
            if {![dict exists $found samples "$cycle $name"]} {
                error "ngspice gave no sample of $name in cycle $cycle"
            }
        }
    }
    return $found
}

# CHECK
# Returns the line of each checked cycle and the number that failed.
proc counter_bench::judge {table samples vdd} {
    variable bits
    set lines {}
    set failed 0
    set cycle 0
    foreach entry [expected $table] row $table {
        if {![llength $entry]} {
            incr cycle
            continue
        }
        lassign $row rst_n en target
        lassign $entry count match
        set head [format "cycle %2d: rst_n %d en %d target %02x" $cycle $rst_n $en $target]
        set faults {}
        set seen 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {[catch {level [dict get $samples "$cycle count_$bit"] $vdd} value]} {
                lappend faults "count\[$bit\] $value"
            } else {
                set seen [expr {$seen | ($value << $bit)}]
            }
        }
        if {[catch {level [dict get $samples "$cycle match"] $vdd} seen_match]} {
            lappend faults "match $seen_match"
        }
        if {[llength $faults]} {
            lappend lines "$head, [join $faults {; }]: FAIL"
            incr failed
        } else {
            set verdict [expr {$seen == $count && $seen_match == $match ? "pass" : "FAIL"}]
            if {$verdict ne "pass"} {
                incr failed
            }
            lappend lines [format "%s, count %02x match %d, expected %02x match %d: %s" \
                $head $seen $seen_match $count $match $verdict]
        }
        incr cycle
    }
    return [list $lines $failed]
}

# RUN
proc counter_bench::run {corner_name netlist outdir period limit table} {
    variable limits
    variable rise
    set corner [corners::get $limits $corner_name]
    set vdd [dict get $corner vdd]
    file mkdir $outdir
    set base [file join $outdir bench_$corner_name]
    set result $base.txt
    file delete $result

    set channel [open $base.sp w]
    puts -nonewline $channel [deck $corner $netlist $table $period]
    close $channel

    set stop [stop_time $table $period]
    set step [format %.10g [expr {$rise * $period}]]
    set started [clock milliseconds]
    set session [spice::start $base.sp $base.log]
    set status [catch {
        set text [spice::command $session "stop after $limit"]
        append text [spice::command $session "tran ${step}n [format %.10g $stop]n"]
        append text [spice::command $session "let bench_end = time\[length(time) - 1\]\necho END \$&bench_end"]
        foreach block [sample_commands $table $period] {
            append text [spice::command $session $block]
        }
        append text [spice::command $session [delay_command $table $period $vdd]]
        append text [spice::command $session "rusage all"]
    } message options]
    spice::stop $session
    if {$status} {
        return -options $options $message
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    set cycles [checked $table]
    if {[catch {read_run $text $stop $limit $cycles} found]} {
        error "$found (ngspice log $base.log)"
    }
    lassign [judge $table [dict get $found samples] $vdd] lines failed
    puts [join $lines \n]
    set passed [expr {[llength $cycles] - $failed}]
    puts "$passed passed, $failed failed"

    set channel [open $result w]
    puts $channel "# Written by block/counter_cmp/bench.tcl."
    puts $channel "corner $corner_name"
    puts $channel "netlist [file normalize $netlist]"
    puts $channel "period_ns [format %.10g $period]"
    puts $channel "cycles_run [llength $table]"
    puts $channel "cycles_checked [llength $cycles]"
    puts $channel "failures $failed"
    puts $channel "clock_to_count0_rise_ns [format %.1f [dict get $found delay]]"
    puts $channel "time_points [dict get $found points]"
    puts $channel "point_limit $limit"
    puts $channel "ngspice_analysis_s [dict get $found analysis]"
    puts $channel "ngspice_elapsed_s [dict get $found elapsed]"
    puts $channel "bench_wall_s [format %.1f $wall]"
    close $channel
    return $failed
}

# -cycles runs the first rows of the table only.
proc counter_bench::main {argv} {
    variable period
    variable points
    variable table
    variable unchecked
    set usage "usage: tclsh block/counter_cmp/bench.tcl run CORNER NETLIST OUT_DIR ?-period NS? ?-points N? ?-cycles N?"
    lassign $argv command corner netlist outdir
    if {$command ne "run" || $outdir eq "" || [llength $argv] % 2} {
        error $usage
    }
    set options [dict create -period $period -points $points -cycles [llength $table]]
    foreach {key value} [lrange $argv 4 end] {
        if {![dict exists $options $key]} {
            error "unknown option $key; $usage"
        }
        dict set options $key $value
    }
    set length [dict get $options -period]
    set limit [dict get $options -points]
    if {![string is double -strict $length] || $length <= 0} {
        error "-period must be a positive number of ns, not '$length'"
    }
    if {![string is integer -strict $limit] || $limit <= 0} {
        error "-points must be a positive whole number, not '$limit'"
    }
    set cycles [dict get $options -cycles]
    if {![string is integer -strict $cycles] || $cycles <= $unchecked || $cycles > [llength $table]} {
        error "-cycles must be a whole number from [expr {$unchecked + 1}] to [llength $table], not '$cycles'"
    }
    return [run $corner $netlist $outdir $length $limit [lrange $table 0 [expr {$cycles - 1}]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {counter_bench::main $argv} message]} {
        puts stderr "bench: $message"
        exit 1
    }
    exit [expr {$message > 0}]
}
