# Two ratios of the growth report, inv_1 at tt_025C_0v30, against a second
# simulation of the extracted netlists in a bench of their own.
source [file join $root char growth.tcl]

namespace eval growth_test {
    variable work [file join $::root build test growth]
    variable cell inv_1
    variable corner tt_025C_0v30
    variable vdd 0.30
    variable point {1500 0.006}
    variable ports {A VGND VNB VPB VPWR Y}
    # Both simulations run the same models on the same netlists and differ in
    # time step and in what precedes each edge; halving the characteriser's
    # step moved its delays by up to 0.6%. A factor of 2, or a rise delay
    # taken for a fall delay (the fall delay of inv_1 at 0.30 V is about 2.5
    # times its rise delay), lies far outside 5%.
    variable bound 0.05
    variable runs {}
    variable report {}
}

# ONE RUN PER LIBRARY
# Kept for every test, a failure included.
proc growth_test::bench {library} {
    variable runs
    if {![dict exists $runs $library]} {
        set status [catch {simulate $library} found]
        dict set runs $library [list $status $found]
    }
    lassign [dict get $runs $library] status found
    if {$status} {
        error $found
    }
    return $found
}

proc growth_test::simulate {library} {
    variable work
    variable cell
    variable vdd
    variable ports
    set name ${library}__$cell
    set netlist [file join $::root build extracted $name.spice]
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)\$" [growth::read_text $netlist] -> found]} {
        error "$netlist has no subcircuit $name"
    }
    if {[regexp -all -inline {\S+} $found] ne $ports} {
        error "$name has the ports '$found', and the bench is wired for '$ports'"
    }
    set deck [string map [list @CELL@ $name @NETLIST@ [file normalize $netlist] \
        @MODELS@ [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]] [read_case growth_bench.sp]]
    if {[regexp {@[A-Z_]+@} $deck unfilled]} {
        error "growth_bench.sp leaves $unfilled unfilled"
    }
    file mkdir $work
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set status [catch {exec ngspice -b $path 2>@1} output]
    set channel [open [file join $work $name.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "ngspice failed on $path: [string range $output end-300 end]"
    }

    set record {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value]} {
            dict set record $key $value
        }
    }
    set context "growth bench of $name"
    foreach key {rise_delay fall_delay rise_final fall_final low_current high_current} {
        set $key [measure::number $record $key $context]
    }
    if {$fall_final > 0.1 * $vdd || $rise_final < 0.9 * $vdd} {
        error "$context: the output has not settled ([format %.4g $fall_final] V low, [format %.4g $rise_final] V high)"
    }
    # The mean over the two input states, as cell_leakage_power.
    return [dict create rise [expr {$rise_delay * 1e9}] fall [expr {$fall_delay * 1e9}] \
        leakage [expr {-($low_current + $high_current) / 2.0 * $vdd * 1e9}]]
}

# The report's figures, read by its own code from lib/.
proc growth_test::listed {library key} {
    variable report
    variable corner
    variable cell
    variable point
    if {![llength $report]} {
        if {[growth::point $corner] ne $point} {
            error "the report reads $corner at [growth::point $corner], and the bench is drawn for $point"
        }
        set report [growth::collect [growth::liberty_paths [file join $::root lib]]]
    }
    return [dict get $report figures $corner $cell $library $key]
}

proc growth_test::bench_ratio {key} {
    return [growth::ratio [dict get [bench rrsrc] $key] [dict get [bench rr12t] $key] "bench $key"]
}

proc growth_test::report_ratio {key} {
    return [growth::ratio [listed rrsrc $key] [listed rr12t $key] "report $key"]
}

# Ok, or the two figures that differ by more than the bound.
proc growth_test::agree {measured listed what} {
    variable bound
    if {abs($measured / $listed - 1.0) <= $bound} {
        return ok
    }
    return "$what: bench [format %.5g $measured], report [format %.5g $listed]"
}

# RATIOS
test growth-bench-1 {the inv_1 output rise delay ratio at 0.30 V agrees with a second simulation} -body {
    growth_test::agree [growth_test::bench_ratio rise] [growth_test::report_ratio rise] "rise delay ratio"
} -result ok

test growth-bench-2 {the inv_1 leakage ratio at 0.30 V agrees with a second simulation} -body {
    growth_test::agree [growth_test::bench_ratio leakage] [growth_test::report_ratio leakage] "leakage ratio"
} -result ok

# A rise and fall swapped in both libraries moves the ratio by less than the
# bound, so the figures behind the ratios are checked too.
test growth-bench-3 {the figures behind the two ratios agree with a second simulation} -body {
    set found {}
    foreach library {rrsrc rr12t} {
        foreach key {rise leakage} {
            set result [growth_test::agree [dict get [growth_test::bench $library] $key] \
                [growth_test::listed $library $key] "$library $key"]
            if {$result ne "ok"} {
                lappend found $result
            }
        }
    }
    expr {[llength $found] ? [join $found "; "] : "ok"}
} -result ok

# PLANTED
# The bench's rise ratio against the report's fall ratio is no planted case:
# in the C-only Liberty files of commit 13d1c58 they are 1.03 and 1.05 for
# inv_1, closer than the bound.
test growth-planted-1 {the check misses when the report's fall delays stand for the rise delays} -body {
    lmap library {rrsrc rr12t} {
        expr {[growth_test::agree [dict get [growth_test::bench $library] rise] \
            [growth_test::listed $library fall] $library] eq "ok" ? "passed" : "missed"}
    }
} -result {missed missed}

test growth-planted-2 {the check misses a ratio off by a factor of 2} -body {
    lmap key {rise leakage} {
        expr {[growth_test::agree [growth_test::bench_ratio $key] [expr {2.0 * [growth_test::report_ratio $key]}] $key] eq "ok"
            ? "passed" : "missed"}
    }
} -result {missed missed}
