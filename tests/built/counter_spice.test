# The routed counter_cmp extracted with parasitic capacitance and run in
# ngspice at tt_025C_0v30. The full tt run takes four to five minutes on one
# core, the short run of the swapped copy about one.
namespace eval counter_spice_test {
    variable gds [file join $::root build counter_cmp results rr12t counter_cmp base 6_final.gds]
    variable work [file join $::root build test counter_spice]
    variable magicrc [expr {[info exists ::env(PDK_ROOT)]
        ? [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] : "PDK_ROOT is not set"}]
}
file delete -force $counter_spice_test::work
file mkdir $counter_spice_test::work

# Runs a command and returns its exit status and its output.
proc counter_spice_test::run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc counter_spice_test::extract {gds name} {
    variable magicrc
    variable work
    return [run magic -dnull -noconsole -rcfile $magicrc [file join $::root block counter_cmp extract.tcl] \
        $gds [file join $work $name] </dev/null]
}

proc counter_spice_test::bench {netlist name args} {
    variable work
    return [run tclsh [file join $::root block counter_cmp bench.tcl] run tt_025C_0v30 $netlist \
        [file join $work $name] {*}$args]
}

proc counter_spice_test::copy {from to map first} {
    set channel [open $from]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    set changed [string map $map $data]
    if {$changed eq $data} {
        error "the planted change to [file tail $to] does not apply"
    }
    set channel [open $to w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $first$changed
    close $channel
    return $to
}

proc counter_spice_test::last_line {output} {
    return [lindex [split [string trim $output] \n] end]
}

# EXTRACTION
test counter-spice-1 {the routed block extracts with every port} -body {
    lassign [counter_spice_test::extract $counter_spice_test::gds spice] status output
    list $status [regexp {counter_cmp: 22 ports, extracted in [\d.]+ s} $output] \
        [file exists [file join $counter_spice_test::work spice counter_cmp.spice]]
} -result {0 1 1}

test counter-spice-2 {a missing GDS fails} -body {
    lassign [counter_spice_test::extract [file join $counter_spice_test::work absent.gds] absent] status output
    list $status [counter_spice_test::last_line $output]
} -match glob -result {1 {*absent.gds cannot be read}}

# The label text is renamed in place at the same length, so the stream stays valid.
test counter-spice-3 {a GDS whose count[3] label is renamed fails the port check} -body {
    set gds [counter_spice_test::copy $counter_spice_test::gds [file join $counter_spice_test::work no_count_3.gds] \
        {count[3] countx3x} ""]
    lassign [counter_spice_test::extract $gds no_count_3] status output
    list $status [counter_spice_test::last_line $output]
} -result {1 {counter_cmp: ports missing from the extracted subcircuit: count[3]}}

# TT BENCH
test counter-spice-4 {the extracted block counts and compares at tt_025C_0v30} -body {
    set netlist [file join $counter_spice_test::work spice counter_cmp.spice]
    lassign [counter_spice_test::bench $netlist tt] status output
    puts [counter_spice_test::last_line $output]
    regexp {^(\d+) passed, (\d+) failed$} [counter_spice_test::last_line $output] -> passed failed
    list $status [expr {$passed >= 20}] $failed
} -result {0 1 0}

test counter-spice-5 {a copy with count[1] and count[2] swapped fails} -body {
    set netlist [counter_spice_test::copy [file join $counter_spice_test::work spice counter_cmp.spice] \
        [file join $counter_spice_test::work swapped.spice] {count[1] count[2] count[2] count[1]} \
        "* Deliberate test bug: count\[1\] and count\[2\] swapped by tests/built/counter_spice.test\n"]
    lassign [counter_spice_test::bench $netlist swapped -cycles 6] status output
    list $status [regexp {\ncycle  4: [^\n]*count 04 match 0, expected 02 match 0: FAIL\n} $output] \
        [regexp {^\d+ passed, [1-9]\d* failed$} [counter_spice_test::last_line $output]]
} -result {1 1 1}

# OPENSTA AGAINST NGSPICE
# The rising clock to a rising count[0] must agree within 20%. A figure past
# that passes only as a listed miss in tests/cases/counter_sta_misses.txt,
# and a listed figure that comes back within 20% fails, so the list stays true.
proc counter_spice_test::figure {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "\n$name (\[0-9.\]+)\n" $text -> value]} {
        error "no $name in [file tail $path]"
    }
    return $value
}

test counter-spice-6 {OpenSTA's clock to count delay agrees with ngspice or is a listed miss} -body {
    set corner tt_025C_0v30
    set spice [counter_spice_test::figure [file join $counter_spice_test::work tt bench_$corner.txt] clock_to_count0_rise_ns]
    set sta [counter_spice_test::figure [file join $::root build counter_cmp sta_$corner.txt] clock_to_count0_rise_ns]
    set error [expr {($sta - $spice) / $spice}]
    set listed [regexp -line "^$corner clock_to_count0_rise_ns\$" [::read_case counter_sta_misses.txt]]
    puts [format "clock to count\[0\] rise at %s: OpenSTA %.1f ns, ngspice %.1f ns, %+.1f%%%s" \
        $corner $sta $spice [expr {100 * $error}] [expr {$listed ? " (listed miss)" : ""}]]
    expr {(abs($error) > 0.2) == $listed}
} -result 1

