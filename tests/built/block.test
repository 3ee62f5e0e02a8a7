# The gate-level testbench must catch a wrong count: two count bits of the
# routed netlist are swapped in a copy.
set results [file join $root build block results sky130hd src_block base]
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set work [file join $root build test block]
file mkdir $work

proc gatesim {netlist} {
    global kit work root
    set models [lsort [glob [file join $root build verilog rrsrc *.v]]]
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o [file join $work tb.vvp] -s tb_src_block \
        [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v] {*}$models \
        $netlist [file join $root block src_block tb_src_block.v]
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
