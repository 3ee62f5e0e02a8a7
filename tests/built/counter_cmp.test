# The routed rr12t block: gate-level simulation of the final netlist, and
# the final database against the netlist the flow was given.
namespace eval counter_test {
    variable results [file join $::root build counter_cmp results rr12t counter_cmp base]
    variable work [file join $::root build test counter_cmp]
    variable given [file join $::root block counter_cmp counter_cmp.v]
    variable required {rr12t__aoi21_1 rr12t__buf_2 rr12t__conb_1 rr12t__fill_1 rr12t__inv_1 rr12t__inv_2
        rr12t__nand2_1 rr12t__nor2_1 rr12t__oai21_1 rr12t__tap_1}
}
file mkdir $counter_test::work

proc counter_test::text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc counter_test::gatesim {netlist} {
    variable work
    set models [lsort [glob [file join $::root build verilog rr12t *.v]]]
    exec iverilog -g2012 -DDUT=counter_cmp -DHALF_PERIOD=100 -o [file join $work tb.vvp] -s tb_counter {*}$models $netlist \
        [file join $::root block tb_counter.v]
    set status [catch {exec vvp -n [file join $work tb.vvp]} output]
    return [list $status $output]
}

proc counter_test::check {netlist name {odb ""}} {
    variable results
    variable work
    variable required
    if {$odb eq ""} {
        set odb [file join $results 6_final.odb]
    }
    set report [file join $work $name.txt]
    file delete $report
    set status [catch {exec env ODB=$odb REPORT=$report LIBRARY=rr12t MASTERS=rr12t__* REQUIRED=$required \
        NETLIST=$netlist openroad -exit -no_init [file join $::root block check_block.tcl] 2>@1} output]
    set written ""
    if {[file exists $report]} {
        set written [text $report]
    }
    return [list $status $output $written]
}

proc counter_test::planted {name description map} {
    variable given
    variable work
    set original [text $given]
    set changed [string map $map $original]
    if {$changed eq $original} {
        error "the planted change to $name does not apply"
    }
    set path [file join $work $name.v]
    set channel [open $path w]
    puts $channel "// Deliberate test bug, written by tests/built/counter_cmp.test: counter_cmp.v with $description."
    puts -nonewline $channel $changed
    close $channel
    return $path
}

# GATE-LEVEL SIMULATION
test counter-gatesim-1 {the routed netlist resets, wraps, holds and matches} -body {
    lassign [counter_test::gatesim [file join $counter_test::results 6_final.v]] status output
    list $status [regexp {\n300 passed, 0 failed\n} \n$output\n]
} -result {0 1}

test counter-gatesim-2 {a routed netlist with two count bits swapped fails} -body {
    set text [string map {count[2] count[3] count[3] count[2]} [counter_test::text [file join $counter_test::results 6_final.v]]]
    set swapped [file join $counter_test::work swapped.v]
    set channel [open $swapped w]
    puts -nonewline $channel $text
    close $channel
    lassign [counter_test::gatesim $swapped] status output
    list $status [regexp {gate-level simulation failed} $output] [regexp {\n\d+ passed, [1-9]\d* failed\n} \n$output\n]
} -result {1 1 1}

# FINAL BLOCK AGAINST THE GIVEN NETLIST
test counter-check-1 {the final block matches its netlist and holds rr12t masters only} -body {
    lassign [counter_test::check $counter_test::given clean] status output report
    list $status [regexp {\nnetlist_differences 0\n} $report] [regexp {\nmasters_outside 0\n} $report] \
        [regexp {\nphysical_only rr12t__fill_1 [1-9]} $report] [regexp {\nphysical_only rr12t__tap_1 [1-9]} $report]
} -result {0 1 1 1 1}

test counter-check-2 {an instance of the netlist missing from the final block fails} -body {
    set netlist [counter_test::planted missing {one inverter more than the flow was given} {
        "endmodule" "    rr12t__inv_1 late_inv (.A(clk_n), .Y(match_n));\nendmodule"}]
    lassign [counter_test::check $netlist missing] status output
    list $status [regexp {instance late_inv is missing from the final block} $output]
} -result {1 1}

test counter-check-3 {an instance the final block has and the netlist lacks fails} -body {
    set netlist [counter_test::planted added {spare_nor_gate taken out} {
        "    rr12t__nor2_1 spare_nor_gate (.A(spare_high), .B(spare_high), .Y(spare_nor));\n" ""}]
    lassign [counter_test::check $netlist added] status output
    list $status [regexp {instance spare_nor_gate \(rr12t__nor2_1\) is not in the given netlist} $output]
} -result {1 1}

test counter-check-4 {a reconnected instance fails} -body {
    set netlist [counter_test::planted reconnected {the inputs of equal_nand_5 swapped} {
        ".A(q\[5\]), .B(target\[5\])" ".A(target\[5\]), .B(q\[5\])"}]
    lassign [counter_test::check $netlist reconnected] status output
    list $status [regexp {equal_nand_5/A joins} $output]
} -result {1 1}

test counter-check-5 {a master outside rr12t fails though its pins match} -body {
    set script [file join $counter_test::work foreign.tcl]
    set copy [file join $counter_test::work foreign.odb]
    set channel [open $script w]
    puts $channel "# Deliberate test bug, written by tests/built/counter_cmp.test: clock_inv made a kit inverter in a copy."
    puts $channel [list read_db [file join $counter_test::results 6_final.odb]]
    puts $channel [list read_lef [file join $::env(FLOW_HOME) platforms sky130hd lef sky130_fd_sc_hd_merged.lef]]
    puts $channel {set instance [[ord::get_db_block] findInst clock_inv]}
    puts $channel {$instance setDoNotTouch 0}
    puts $channel {$instance swapMaster [[ord::get_db] findMaster sky130_fd_sc_hd__inv_1]}
    puts $channel [list write_db $copy]
    close $channel
    exec openroad -exit -no_init $script 2>@1
    lassign [counter_test::check $counter_test::given foreign $copy] status output
    list $status [regexp {masters outside rr12t__\*: sky130_fd_sc_hd__inv_1 \(1\)} $output]
} -result {1 1}

# TIMING REPORTS
test counter-sta-1 {both corners give a setup slack, and the tt one is met} -body {
    set slacks {}
    foreach corner {tt_025C_0v30 ss_025C_0v30} {
        set text [counter_test::text [file join $::root build counter_cmp sta_$corner.txt]]
        if {![regexp {\nworst_setup_slack_ns (-?[0-9.]+)\n} $text -> slack]} {
            error "no setup slack in sta_$corner.txt"
        }
        lappend slacks $slack
    }
    expr {[lindex $slacks 0] > 0 && [lindex $slacks 1] < [lindex $slacks 0]}
} -result 1
