# The gate-level testbench must catch a wrong count: two count bits of the
# routed netlist are swapped in a copy.
set results [file join $root build block results sky130hd src_block base]
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set work [file join $root build test block]
file mkdir $work

proc gatesim {netlist} {
    global kit work root
    set models [lsort [glob [file join $root build verilog rrsrc *.v]]]
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o [file join $work tb.vvp] -s tb_counter \
        [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v] {*}$models \
        $netlist [file join $root block tb_counter.v]
    set status [catch {exec vvp -n [file join $work tb.vvp]} output]
    return [list $status $output]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test gatesim-1 {the routed netlist counts and compares through a full wrap} -body {
    lassign [gatesim [file join $results 6_final.v]] status output
    list $status [regexp {\n300 passed, 0 failed\n} \n$output\n]
} -result {0 1}

test gatesim-2 {a netlist with two count bits swapped fails} -body {
    set text [string map {count[0] count[1] count[1] count[0]} [read_text [file join $results 6_final.v]]]
    set swapped [file join $work swapped.v]
    set channel [open $swapped w]
    puts -nonewline $channel $text
    close $channel
    lassign [gatesim $swapped] status output
    list $status [regexp {gate-level simulation failed} $output] [regexp {\n\d+ passed, [1-9]\d* failed\n} \n$output\n]
} -result {1 1 1}

# FINAL BLOCK AGAINST THE GIVEN NETLIST
# The clean netlist must match the final database, and copies with one rrsrc
# instance taken out or two connections swapped must not.
set required {rrsrc__aoi21_1 rrsrc__buf_2 rrsrc__conb_1 rrsrc__fill_1 rrsrc__inv_1 rrsrc__inv_2 rrsrc__nand2_1
    rrsrc__nor2_1 rrsrc__oai21_1 rrsrc__tap_1}

proc check_block {netlist name} {
    global results work root required
    set report [file join $work $name.txt]
    file delete $report
    set status [catch {exec env ODB=[file join $results 6_final.odb] REPORT=$report LIBRARY=rrsrc REQUIRED=$required NETLIST=$netlist \
        openroad -exit -no_init [file join $root block check_block.tcl] 2>@1} output]
    return [list $status $output [read_text $report]]
}

proc planted {name description map} {
    global root work
    set given [read_text [file join $root block src_block src_block.v]]
    set text [string map $map $given]
    if {$text eq $given} {
        error "the planted change to $name does not apply"
    }
    set path [file join $work $name.v]
    set channel [open $path w]
    puts $channel "// Deliberate test bug, written by tests/built/block.test: src_block.v with $description."
    puts -nonewline $channel $text
    close $channel
    return $path
}

test check-1 {the final block matches the netlist it was given} -body {
    lassign [check_block [file join $root block src_block src_block.v] clean] status output report
    list $status [regexp {\nnetlist_differences 0\n} $report] [regexp {\nphysical_only rrsrc__fill_1 [1-9]} $report]
} -result {0 1 1}

test check-2 {a netlist with one rrsrc instance missing fails, naming it} -body {
    set netlist [planted missing {carry_inv_4 taken out} {"    rrsrc__inv_2 carry_inv_4 (.A(carry_n[4]), .Y(carry[4]));\n" ""}]
    lassign [check_block $netlist missing] status output report
    list $status [regexp {instance carry_inv_4 \(rrsrc__inv_2\) is not in the given netlist} $output] \
        [regexp {\nnetlist_differences [1-9]} $report]
} -result {1 1 1}

test check-3 {a netlist with two inputs of one gate swapped fails} -body {
    set netlist [planted swapped {the inputs of high_gate_5 swapped} {".A(count[5]), .B(target[5])" ".A(target[5]), .B(count[5])"}]
    lassign [check_block $netlist swapped] status output report
    list $status [regexp {high_gate_5/A joins} $output]
} -result {1 1}

test check-4 {a final database with one supply pin disconnected fails} -body {
    set script [file join $work open_supply.tcl]
    set copy [file join $work open_supply.odb]
    set channel [open $script w]
    puts $channel "# Deliberate test bug, written by tests/built/block.test: reset_buffer/VPWR disconnected in a copy."
    puts $channel [list read_db [file join $results 6_final.odb]]
    puts $channel {set instance [[ord::get_db_block] findInst reset_buffer]}
    puts $channel {$instance setDoNotTouch 0}
    puts $channel {[$instance findITerm VPWR] disconnect}
    puts $channel [list write_db $copy]
    close $channel
    exec openroad -exit -no_init $script 2>@1
    set report [file join $work open_supply.txt]
    file delete $report
    set status [catch {exec env ODB=$copy REPORT=$report LIBRARY=rrsrc REQUIRED=$required \
        NETLIST=[file join $root block src_block src_block.v] \
        openroad -exit -no_init [file join $root block check_block.tcl] 2>@1} output]
    list $status [regexp {supply pin reset_buffer/VPWR is open} $output]
} -result {1 1}
