# Usage: tclsh block/counter_cmp/make_netlist.tcl OUT.v
# Writes the structural netlist of counter_cmp, rr12t instances only.
lassign $argv out
if {$out eq ""} {
    puts stderr "usage: tclsh make_netlist.tcl OUT.v"
    exit 1
}

set bits 8
set instances {}
set wires {}

proc cell {master name args} {
    global instances
    set pins {}
    foreach {pin net} $args {
        lappend pins ".$pin\($net\)"
    }
    lappend instances "    rr12t__$master $name ([join $pins {, }]);"
}

proc wire {args} {
    global wires
    lappend wires {*}$args
}

# TWO-PHASE CLOCK
# A cross-coupled NOR pair keeps the master phase (clk low) and the slave
# phase (clk high) apart. Each NOR waits for the other phase to fall at the
# far end of its buffers, so no latch pair is ever transparent at once.
wire clk_n phase_master_raw phase_slave_raw phase_master_low phase_master_high phase_slave_low phase_slave_high
cell inv_1 clock_inv A clk Y clk_n
cell nor2_1 phase_master_gate A clk B phase_slave_high Y phase_master_raw
cell nor2_1 phase_slave_gate A clk_n B phase_master_high Y phase_slave_raw
cell buf_2 phase_master_buf_low A phase_master_raw X phase_master_low
cell buf_2 phase_master_buf_high A phase_master_raw X phase_master_high
cell buf_2 phase_slave_buf_low A phase_slave_raw X phase_slave_low
cell buf_2 phase_slave_buf_high A phase_slave_raw X phase_slave_high

# COUNT BITS
# carry[i] is high when en is high and every lower bit is one. The next
# state is count ^ carry, forced to zero while rst_n is low.
for {set bit 0} {$bit < $bits} {incr bit} {
    set q "q\[$bit\]"
    set q_n "q_n\[$bit\]"
    set carry [expr {$bit == 0 ? "en" : "carry\[$bit\]"}]
    set half [expr {$bit < $bits / 2 ? "low" : "high"}]
    set master phase_master_$half
    set slave phase_slave_$half
    wire $q $q_n "sum_nor\[$bit\]" "sum\[$bit\]" "next\[$bit\]" "next_n\[$bit\]" \
        "master_set_n\[$bit\]" "master_reset_n\[$bit\]" "master\[$bit\]" "master_n\[$bit\]" \
        "slave_set_n\[$bit\]" "slave_reset_n\[$bit\]"

    # next state
    cell nor2_1 sum_nor_$bit A $q B $carry Y "sum_nor\[$bit\]"
    cell aoi21_1 sum_gate_$bit A1 $q A2 $carry B1 "sum_nor\[$bit\]" Y "sum\[$bit\]"
    cell nand2_1 reset_gate_$bit A "sum\[$bit\]" B rst_n Y "next_n\[$bit\]"
    cell inv_1 next_inv_$bit A "next_n\[$bit\]" Y "next\[$bit\]"

    # carry to the next bit
    if {$bit < $bits - 1} {
        set up [expr {$bit + 1}]
        wire "carry_n\[$up\]" "carry\[$up\]"
        cell nand2_1 carry_gate_$up A $q B $carry Y "carry_n\[$up\]"
        cell inv_1 carry_inv_$up A "carry_n\[$up\]" Y "carry\[$up\]"
    }

    # master latch, open while clk is low
    cell nand2_1 master_set_$bit A "next\[$bit\]" B $master Y "master_set_n\[$bit\]"
    cell nand2_1 master_reset_$bit A "next_n\[$bit\]" B $master Y "master_reset_n\[$bit\]"
    cell nand2_1 master_hold_$bit A "master_set_n\[$bit\]" B "master_n\[$bit\]" Y "master\[$bit\]"
    cell nand2_1 master_hold_n_$bit A "master_reset_n\[$bit\]" B "master\[$bit\]" Y "master_n\[$bit\]"

    # slave latch, open while clk is high
    cell nand2_1 slave_set_$bit A "master\[$bit\]" B $slave Y "slave_set_n\[$bit\]"
    cell nand2_1 slave_reset_$bit A "master_n\[$bit\]" B $slave Y "slave_reset_n\[$bit\]"
    cell nand2_1 slave_hold_$bit A "slave_set_n\[$bit\]" B $q_n Y $q
    cell nand2_1 slave_hold_n_$bit A "slave_reset_n\[$bit\]" B $q Y $q_n

    # output buffer
    cell buf_2 count_buf_$bit A $q X "count\[$bit\]"
}

# COMPARE
# equal[i] = !(q ^ target) from an OAI21 over the NAND of the pair, then an
# AND tree of NAND, NOR, NAND and a final inverter.
for {set bit 0} {$bit < $bits} {incr bit} {
    wire "equal_nand\[$bit\]" "equal\[$bit\]"
    cell nand2_1 equal_nand_$bit A "q\[$bit\]" B "target\[$bit\]" Y "equal_nand\[$bit\]"
    cell oai21_1 equal_gate_$bit A1 "q\[$bit\]" A2 "target\[$bit\]" B1 "equal_nand\[$bit\]" Y "equal\[$bit\]"
}
for {set pair 0} {$pair < $bits / 2} {incr pair} {
    wire "pair_n\[$pair\]"
    cell nand2_1 pair_gate_$pair A "equal\[[expr {2 * $pair}]\]" B "equal\[[expr {2 * $pair + 1}]\]" Y "pair_n\[$pair\]"
}
for {set quad 0} {$quad < $bits / 4} {incr quad} {
    wire "quad\[$quad\]"
    cell nor2_1 quad_gate_$quad A "pair_n\[[expr {2 * $quad}]\]" B "pair_n\[[expr {2 * $quad + 1}]\]" Y "quad\[$quad\]"
}
wire match_n
cell nand2_1 match_gate A {quad[0]} B {quad[1]} Y match_n
cell inv_2 match_inv A match_n Y match

# SPARE GATES
# Spares for a metal-only fix, with their inputs tied so that no gate floats.
wire spare_high spare_low spare_nand spare_nor
cell conb_1 spare_tie HI spare_high LO spare_low
cell nand2_1 spare_nand_gate A spare_low B spare_low Y spare_nand
cell nor2_1 spare_nor_gate A spare_high B spare_high Y spare_nor

# WRITE
# Bus wires are declared once with their range.
set buses {}
set singles {}
foreach net $wires {
    if {[regexp {^(\w+)\[(\d+)\]$} $net -> name index]} {
        if {![dict exists $buses $name]} {
            dict set buses $name [list $index $index]
        }
        lassign [dict get $buses $name] low high
        dict set buses $name [list [expr {min($low, $index)}] [expr {max($high, $index)}]]
    } else {
        lappend singles $net
    }
}
set channel [open $out w]
puts $channel "// Generated by block/counter_cmp/make_netlist.tcl: an 8-bit counter with an equality compare, rr12t cells only."
puts $channel "module counter_cmp ("
puts $channel "    clk,\n    rst_n,\n    en,\n    target,\n    count,\n    match\n);"
puts $channel "    input        clk;"
puts $channel "    input        rst_n;"
puts $channel "    input        en;"
puts $channel "    input  \[[expr {$bits - 1}]:0\] target;"
puts $channel "    output \[[expr {$bits - 1}]:0\] count;"
puts $channel "    output       match;"
puts $channel ""
foreach name [lsort [dict keys $buses]] {
    lassign [dict get $buses $name] low high
    puts $channel "    wire \[$high:$low\] $name;"
}
foreach net $singles {
    puts $channel "    wire $net;"
}
puts $channel ""
puts $channel [join $instances \n]
puts $channel "endmodule"
close $channel
