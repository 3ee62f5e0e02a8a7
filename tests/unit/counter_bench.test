source [file join $root block counter_cmp bench.tcl]

namespace eval counter_bench_test {
    variable work [file join $::root build test counter_bench]
    # The rows of tests/cases/counter_*.out: two resets, then counts 0 and 1.
    variable rows {{0 0 0x00} {0 0 0x00} {0 1 0x00} {1 1 0x01}}
    variable stop 1250000
}
file mkdir $counter_bench_test::work

proc counter_bench_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc counter_bench_test::read_case {name} {
    variable rows
    variable stop
    return [counter_bench::read_run [::read_case $name] $stop 2000 [counter_bench::checked $rows]]
}

# Samples of the given cycles at the rails of a count and a match, in volts.
proc counter_bench_test::samples {pairs} {
    set samples {}
    foreach {cycle value} $pairs {
        lassign $value count match
        for {set bit 0} {$bit < 8} {incr bit} {
            dict set samples "$cycle count_$bit" [expr {($count >> $bit) & 1 ? 0.2999 : 0.0001}]
        }
        dict set samples "$cycle match" [expr {$match ? 0.2999 : 0.0001}]
    }
    return $samples
}

proc counter_bench_test::write {name text} {
    variable work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# MODEL
test counter-model-1 {reset clears an unknown count, which stays unknown without it} -body {
    list [counter_bench::next_count x 0 1] [counter_bench::next_count x 1 1] [counter_bench::next_count 7 0 0]
} -result {0 x 0}

test counter-model-2 {en counts up and wraps at 256, en low holds} -body {
    list [counter_bench::next_count 41 1 1] [counter_bench::next_count 255 1 1] [counter_bench::next_count 41 1 0]
} -result {42 0 41}

test counter-model-3 {the unchecked reset cycles give no entry, match follows the target} -body {
    counter_bench::expected {{0 0 0x00} {0 0 0x00} {1 1 0x01} {1 1 0x03} {1 0 0x02} {0 1 0x00}}
} -result {{} {} {1 1} {2 0} {2 1} {0 1}}

test counter-model-4 {a table that checks a cycle before any reset fails} -body {
    counter_bench_test::failure {counter_bench::expected {{1 0 0x00} {1 1 0x00} {1 1 0x00}}}
} -result {cycle 2 is checked but the table has not reset the count by then}

# LEVEL RULE
test counter-level-1 {just inside each threshold at 0.30 V is a level} -body {
    list [counter_bench::level 0.0299 0.30] [counter_bench::level 0.2701 0.30]
} -result {0 1}

test counter-level-2 {just outside the low threshold is not at a rail} -body {
    counter_bench_test::failure {counter_bench::level 0.0301 0.30}
} -result {0.0301 V is not at a rail (below 0.0300 V or above 0.2700 V)}

test counter-level-3 {just outside the high threshold is not at a rail} -body {
    counter_bench_test::failure {counter_bench::level 0.2699 0.30}
} -result {0.2699 V is not at a rail (below 0.0300 V or above 0.2700 V)}

test counter-level-4 {a sample that is no number fails} -body {
    counter_bench_test::failure {counter_bench::level 0.29x9 0.30}
} -result {'0.29x9' is not a voltage}

# CYCLE TABLE
test counter-table-1 {at least 24 cycles, two unchecked resets first} -body {
    set table $counter_bench::table
    list [expr {[llength $table] >= 24}] [lrange [counter_bench::expected $table] 0 1] \
        [lmap row [lrange $table 0 1] {lindex $row 0}]
} -result {1 {{} {}} {0 0}}

test counter-table-2 {a reset in mid-count, two or more cycles of en low that hold the count} -body {
    set previous x
    set resets 0
    set held 0
    foreach row $counter_bench::table entry [counter_bench::expected $counter_bench::table] {
        lassign $row rst_n en
        set count [lindex $entry 0]
        if {!$rst_n && [string is integer -strict $previous] && $previous > 0} {
            incr resets
        }
        if {$rst_n && !$en && $count eq $previous} {
            incr held
        }
        set previous $count
    }
    list [expr {$resets >= 1}] [expr {$held >= 2}]
} -result {1 1}

test counter-table-3 {two or more matches, and a target one bit off the count} -body {
    set matches 0
    set near 0
    foreach row $counter_bench::table entry [counter_bench::expected $counter_bench::table] {
        if {![llength $entry]} {
            continue
        }
        lassign $entry count match
        incr matches $match
        set difference [expr {$count ^ [lindex $row 2]}]
        if {$difference && !($difference & ($difference - 1))} {
            incr near
        }
    }
    list [expr {$matches >= 2}] [expr {$near >= 1}]
} -result {1 1}

# STIMULUS
test counter-wave-1 {en moves a quarter period after the edge before its own, target after the last sample} -body {
    set waves [counter_bench::waveforms {{0 0 0x00} {1 1 0x01}} 1000 0.3]
    list [dict get $waves en] [dict get $waves target_0] [counter_bench::sample_time 0 1000] [counter_bench::edge 1 1000]
} -result {{0 0.0 1250.0 0.0 1260.0 0.3 3000 0.3} {0 0.0 1950.0 0.0 1960.0 0.3 3000 0.3} 1900.0 2000}

test counter-wave-2 {the clock rises at each cycle's edge and falls half a period later} -body {
    dict get [counter_bench::waveforms {{0 0 0x00} {1 1 0x01}} 1000 0.3] clk
} -result {0 0 1000 0 1010.0 0.3 1500.0 0.3 1510.0 0 2000 0 2010.0 0.3 2500.0 0.3 2510.0 0 3000 0}

# NETLIST PORTS
test counter-ports-1 {ports over continuation lines map to the deck's nodes} -body {
    counter_bench::nodes [file join $root tests cases counter_ports.spice]
} -result {vdd 0 clk count_0 count_3 count_4 count_7 en match target_0 target_1 target_4 target_5 count_1 count_2 count_5 count_6 rst_n target_2 target_3 target_6 target_7}

test counter-ports-2 {a subcircuit without count[5] fails} -body {
    set netlist [counter_bench_test::write no_port.spice [string map {{count[5] } {}} [::read_case counter_ports.spice]]]
    counter_bench_test::failure {counter_bench::nodes $netlist}
} -match glob -result {*no_port.spice: the subcircuit has no port for node count_5}

test counter-ports-3 {a port the bench does not know fails} -body {
    set netlist [counter_bench_test::write extra_port.spice [string map {{VSS clk} {VSS VSUBS clk}} [::read_case counter_ports.spice]]]
    counter_bench_test::failure {counter_bench::nodes $netlist}
} -result {the subcircuit has a port 'VSUBS' that the bench does not drive or load}

test counter-ports-4 {a missing netlist fails} -body {
    counter_bench_test::failure {counter_bench::nodes [file join $counter_bench_test::work absent.spice]}
} -match glob -result {netlist */absent.spice cannot be read}

# NGSPICE OUTPUT
test counter-read-1 {a complete run gives every sample and the report's figures} -body {
    set found [counter_bench_test::read_case counter_run.out]
    list [dict size [dict get $found samples]] [dict get $found samples {3 count_0}] [dict get $found end] \
        [dict get $found points] [dict get $found analysis] [dict get $found elapsed] \
        [format %.2f [dict get $found delay]]
} -result {18 0.299999 1250000.0 1203 44.917 61.204 20573.12}

test counter-read-2 {a missing sample fails} -body {
    counter_bench_test::failure {counter_bench_test::read_case counter_missing.out}
} -result {ngspice gave no sample of count_4 in cycle 3}

test counter-read-3 {a garbled sample fails} -body {
    counter_bench_test::failure {counter_bench_test::read_case counter_garbled.out}
} -result {ngspice output line 67 is garbled: 'SAMPLE 3 count_4 0.29x9'}

test counter-read-4 {a sample whose measurement failed fails} -body {
    counter_bench_test::failure {counter_bench_test::read_case counter_no_value.out}
} -result {ngspice output line 70 is garbled: 'SAMPLE 3 count_4'}

test counter-read-5 {a run stopped at its point limit fails} -body {
    counter_bench_test::failure {counter_bench_test::read_case counter_truncated.out}
} -result {ngspice stopped at its limit of 2000 time points at 612000.0 ns, short of the stop time 1250000.0 ns}

test counter-read-6 {a transient that ended short of the stop time fails} -body {
    counter_bench_test::failure {counter_bench_test::read_case counter_short.out}
} -result {the transient ended at 1248000.0 ns, short of the stop time 1250000.0 ns}

test counter-read-7 {a run without the point count of its report fails} -body {
    set text [string map {{Transient timepoints = 1203} {}} [::read_case counter_run.out]]
    counter_bench_test::failure {counter_bench::read_run $text 1250000 2000 {2 3}}
} -result {ngspice reported no count of time points}

test counter-read-8 {a run without the clock to count delay fails} -body {
    set text [string map {{DELAY 2.057312e-05} {}} [::read_case counter_run.out]]
    counter_bench_test::failure {counter_bench::read_run $text 1250000 2000 {2 3}}
} -result {ngspice gave no clock to count[0] delay}

test counter-read-9 {a failed delay measurement fails} -body {
    set text [string map {{DELAY 2.057312e-05} {DELAY}} [::read_case counter_run.out]]
    counter_bench_test::failure {counter_bench::read_run $text 1250000 2000 {2 3}}
} -match glob -result {ngspice gave no clock to count\[0\] delay: line * is 'DELAY'}

# CLOCK TO COUNT
test counter-delay-1 {the delay is measured in the first checked cycle that raises count[0]} -body {
    list [counter_bench::delay_cycle $counter_bench::table] \
        [counter_bench::delay_command $counter_bench::table 500000 0.30]
} -result {3 {meas tran clock_to_count0 trig v(clk) val=0.15 td=2000000n rise=1 targ v(count_0) val=0.15 td=2000000n rise=1
echo DELAY $&clock_to_count0}}

test counter-delay-2 {a table that never raises count[0] in a checked cycle fails} -body {
    counter_bench_test::failure {counter_bench::delay_cycle {{0 0 0x00} {0 0 0x00} {0 1 0x00} {1 0 0x00}}}
} -result {no checked cycle of the table raises count[0] after a checked cycle}

# CHECK
test counter-judge-1 {counts and matches at the rails pass} -body {
    lassign [counter_bench::judge $counter_bench_test::rows [counter_bench_test::samples {2 {0 1} 3 {1 1}}] 0.30] lines failed
    list $failed $lines
} -result {0 {{cycle  2: rst_n 0 en 1 target 00, count 00 match 1, expected 00 match 1: pass} {cycle  3: rst_n 1 en 1 target 01, count 01 match 1, expected 01 match 1: pass}}}

test counter-judge-2 {a wrong count bit and a wrong match each fail their cycle} -body {
    lassign [counter_bench::judge $counter_bench_test::rows [counter_bench_test::samples {2 {2 1} 3 {1 0}}] 0.30] lines failed
    list $failed $lines
} -result {2 {{cycle  2: rst_n 0 en 1 target 00, count 02 match 1, expected 00 match 1: FAIL} {cycle  3: rst_n 1 en 1 target 01, count 01 match 0, expected 01 match 1: FAIL}}}

test counter-judge-3 {a count bit between the thresholds fails its cycle} -body {
    set samples [counter_bench_test::samples {2 {0 1} 3 {1 1}}]
    dict set samples {3 count_2} 0.1500
    lassign [counter_bench::judge $counter_bench_test::rows $samples 0.30] lines failed
    list $failed [lindex $lines 1]
} -result {1 {cycle  3: rst_n 1 en 1 target 01, count[2] 0.1500 V is not at a rail (below 0.0300 V or above 0.2700 V): FAIL}}

# COMMAND LINE
test counter-main-1 {a point limit that is no whole number fails} -body {
    counter_bench_test::failure {counter_bench::main {run tt_025C_0v30 a.spice out -points 1e5}}
} -result {-points must be a positive whole number, not '1e5'}

test counter-main-2 {a run of the unchecked cycles only fails} -body {
    counter_bench_test::failure {counter_bench::main {run tt_025C_0v30 a.spice out -cycles 2}}
} -result {-cycles must be a whole number from 3 to 28, not '2'}

test counter-main-3 {an unknown corner fails before ngspice starts} -body {
    counter_bench_test::failure {counter_bench::main [list run ff_025C_0v30 a.spice $counter_bench_test::work]}
} -match glob -result {no corner named 'ff_025C_0v30' in */rr12t.limits.toml}
