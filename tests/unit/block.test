source [file join $root block cells_used.tcl]

# CELLS USED BY THE ROUTED BLOCK
test used-1 {every required cell present once passes} -body {
    cells_used::missing {rrsrc__inv_1 rrsrc__tap_1} {rrsrc__inv_1 1 rrsrc__tap_1 1 sky130_fd_sc_hd__dfrtp_1 8}
} -result {}

test used-2 {a required cell with no instance is named} -body {
    cells_used::missing {rrsrc__inv_1 rrsrc__nor2_1 rrsrc__tap_1} {rrsrc__inv_1 3 rrsrc__tap_1 1}
} -result {rrsrc__nor2_1}

test used-3 {a required cell counted zero is named} -body {
    cells_used::missing {rrsrc__inv_1 rrsrc__nand2_1} {rrsrc__inv_1 1 rrsrc__nand2_1 0}
} -result {rrsrc__nand2_1}

test used-4 {garbled counts fail} -body {
    list [catch {cells_used::missing {rrsrc__inv_1} {rrsrc__inv_1}} first] $first \
        [catch {cells_used::missing {rrsrc__inv_1} {rrsrc__inv_1 one}} second] $second
} -result {1 {instance counts are garbled: an odd number of words} 1 {instance count of rrsrc__inv_1 is garbled: 'one'}}

test used-5 {an empty list of required cells fails} -body {
    catch {cells_used::missing {} {rrsrc__inv_1 1}} message
    set message
} -result {no required cells given}

# ABUTMENT IN ROWS
test abut-1 {a shared edge counts, a gap does not} -body {
    set rows {
        {{0 460 sky130_fd_sc_hd__dfrtp_1} {460 2300 rrsrc__inv_1} {2760 3680 rrsrc__nor2_1}}
        {{0 1840 rrsrc__inv_1} {1840 2300 sky130_fd_sc_hd__fill_1}}
    }
    list [cells_used::abutting $rows rrsrc sky130_fd_sc_hd__*] \
        [cells_used::abutting $rows rrsrc sky130_fd_sc_hd__* {__(tap|fill|decap)}]
} -result {{2 3} {1 3}}

test abut-2 {a neighbour of the same library does not count} -body {
    cells_used::abutting {{{0 1840 rrsrc__inv_1} {1840 3680 rrsrc__inv_1}}} rrsrc sky130_fd_sc_hd__*
} -result {0 2}

test abut-3 {kit neighbours on both sides count the cell once} -body {
    cells_used::abutting {{{0 460 sky130_fd_sc_hd__fill_1} {460 2300 rrsrc__inv_1} {2300 2760 sky130_fd_sc_hd__fill_1}}} rrsrc sky130_fd_sc_hd__*
} -result {1 1}

test abut-4 {skipped library cells are neither counted nor judged} -body {
    set rows {
        {{0 460 rrsrc__fill_1} {460 920 sky130_fd_sc_hd__xor2_1} {920 2760 rrsrc__inv_1} {2760 3220 rrsrc__tap_1}}
        {{0 460 rrsrc__fill_1} {460 2300 rrsrc__inv_1} {2300 2760 rrsrc__fill_1}}
    }
    list [cells_used::abutting $rows rrsrc sky130_fd_sc_hd__*] \
        [cells_used::abutting $rows rrsrc sky130_fd_sc_hd__* {^$} {__(tap|fill)_}]
} -result {{2 6} {1 2}}

# NETLIST AGAINST THE FINAL BLOCK
# The final side is read from edited copies of the same Verilog here;
# check_block.tcl builds it from the database, which the built test covers.
source [file join $root block netlist.tcl]

namespace eval block_test {
    variable physical {rrsrc__tap_1 rrsrc__fill_1 sky130_fd_sc_hd__fill_*}
}

proc block_test::edited {map} {
    return [netlist::parse [string map $map [read_case block_given.v]] edited.v]
}

proc block_test::judge {map} {
    variable physical
    set given [netlist::read [file join $::root tests cases block_given.v]]
    return [netlist::compare $given [edited $map] $physical]
}

proc block_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

test netlist-1 {the same netlist has no difference} -body {
    set result [block_test::judge {}]
    list [netlist::differences $result] [dict get $result renamed] [dict get $result physical]
} -result {{} 0 {}}

test netlist-2 {a missing rrsrc instance is named} -body {
    set result [block_test::judge {"rrsrc__inv_1   both_inv  (.A(both_n), .Y(both));" ""}]
    list [dict get $result missing] [lindex [netlist::differences $result] 0]
} -result {both_inv {instance both_inv is missing from the final block}}

test netlist-3 {an instance the final block has and the netlist lacks is named, the other way round} -body {
    variable ::block_test::physical
    set given [block_test::edited {"rrsrc__inv_1   both_inv  (.A(both_n), .Y(both));" ""}]
    set final [netlist::read [file join $root tests cases block_given.v]]
    set result [netlist::compare $given $final $::block_test::physical]
    list [dict get $result missing] [dict get $result extra] [llength [dict get $result connections]]
} -result {{} {{both_inv rrsrc__inv_1}} 0}

test netlist-4 {a changed master fails} -body {
    set result [block_test::judge {"rrsrc__inv_1   both_inv" "rrsrc__inv_2   both_inv"}]
    netlist::differences $result
} -result {{instance both_inv is rrsrc__inv_1 in the given netlist and rrsrc__inv_2 in the final block}}

test netlist-5 {two pins with their connections swapped fail} -body {
    set result [block_test::judge {".A(data[0]), .B(data[1])" ".A(data[1]), .B(data[0])"}]
    set lines [netlist::differences $result]
    list [llength $lines] [lindex $lines 0]
} -result {4 {/data[0] joins both_gate/A (net data[0]) in the given netlist and both_gate/B (net data[0]) in the final block}}

test netlist-6 {an extra buffer fails as an instance and as split nets} -body {
    set result [block_test::judge {
        "wire both;" "wire both; wire both_late;"
        ".D(both)," ".D(both_late),"
        "endmodule" "sky130_fd_sc_hd__buf_1 rebuffer_1 (.A(both), .X(both_late)); endmodule"
    }]
    list [dict get $result extra] [lindex [netlist::differences $result] 1]
} -result {{{rebuffer_1 sky130_fd_sc_hd__buf_1}} {both_inv/Y joins out_reg_0/D (net both) in the given netlist and no other pin (net both) in the final block}}

test netlist-7 {an added tie cell is a difference though it is an rrsrc cell} -body {
    set result [block_test::judge {
        "wire both;" "wire both; wire tie_high_1;"
        "out_reg_1 (.D(both_n), .CLK(clk), .SET_B(tie_high)" "out_reg_1 (.D(both_n), .CLK(clk), .SET_B(tie_high_1)"
        "endmodule" "rrsrc__conb_1 tie_1 (.HI(tie_high_1)); endmodule"
    }]
    list [dict get $result extra] [llength [dict get $result connections]]
} -result {{{tie_1 rrsrc__conb_1}} 2}

test netlist-8 {a renamed net with the same pins passes and is counted} -body {
    set result [block_test::judge {both_n net_17}]
    list [netlist::differences $result] [dict get $result renamed]
} -result {{} 1}

test netlist-9 {tap and fill cells are listed apart and pass} -body {
    set result [block_test::judge {
        "endmodule" "rrsrc__tap_1 TAP_1 (); rrsrc__fill_1 FILLER_0_5 (); rrsrc__fill_1 FILLER_0_9 (); endmodule"
    }]
    list [netlist::differences $result] [dict get $result physical]
} -result {{} {rrsrc__fill_1 2 rrsrc__tap_1 1}}

test netlist-10 {a fill master with a signal pin is not physical only} -body {
    set result [block_test::judge {"endmodule" "rrsrc__fill_1 FILLER_0_5 (.A(both)); endmodule"}]
    list [dict get $result extra] [dict get $result physical]
} -result {{{FILLER_0_5 rrsrc__fill_1}} {}}

test netlist-11 {a pin left open in the final block fails} -body {
    netlist::differences [block_test::judge {".D(both_n)," ".D(),"}]
} -result {{both_gate/Y joins both_inv/A, out_reg_1/D (net both_n) in the given netlist and both_inv/A (net both_n) in the final block} {out_reg_1/D joins both_gate/Y, both_inv/A (net both_n) in the given netlist and nothing in the final block}}

test netlist-12 {a port missing, added or turned round fails} -body {
    set result [block_test::judge {
        "    out\n" "    out,\n    spare\n"
        "output \[1:0\] out;" "output \[1:0\] out; output spare;"
        "input        rst_n;" "output       rst_n;"
    }]
    dict get $result ports
} -result {{port rst_n is input, output in the final block} {port spare is not in the given netlist}}

# SUPPLY PINS
test supply-1 {supply pins on nets of their own use pass} -body {
    netlist::supply_faults {{tie VPWR POWER VDD POWER} {tie VGND GROUND VSS GROUND}}
} -result {}

test supply-2 {an open supply pin and one on the wrong supply fail} -body {
    netlist::supply_faults {{tie VPWR POWER {} {}} {tie VPB POWER VDD POWER} {tie VNB GROUND VDD POWER}}
} -result {{supply pin tie/VPWR is open} {supply pin tie/VNB (GROUND) is on VDD (power)}}

test supply-3 {a garbled supply record fails} -body {
    list [block_test::failure {netlist::supply_faults {{tie VPWR POWER}}}] \
        [block_test::failure {netlist::supply_faults {{tie A SIGNAL n1 SIGNAL}}}]
} -result {{supply record is garbled: 'tie VPWR POWER'} {supply record of tie/A has use 'SIGNAL'}}

# STRUCTURAL VERILOG READER
test reader-1 {the case netlist reads with bus ports as bits} -body {
    set design [netlist::read [file join $root tests cases block_given.v]]
    list [dict get $design name] [dict keys [dict get $design ports]] [dict size [dict get $design instances]] \
        [dict get $design instances tie] [dict get $design instances both_gate pins]
} -result {small {clk rst_n {data[1]} {data[0]} {out[1]} {out[0]}} 6 {master rrsrc__conb_1 pins {HI tie_high}} {A {data[0]} B {data[1]} Y both_n}}

test reader-2 {a netlist cut short fails} -body {
    block_test::failure {netlist::read [file join $root tests cases block_garbled.v]}
} -result {block_garbled.v line 20: expected a name, found the end}

test reader-3 {a missing netlist fails} -body {
    block_test::failure {netlist::read [file join $root tests cases block_none.v]}
} -match glob -result {netlist */block_none.v cannot be read}

test reader-4 {a constant connection is refused} -body {
    block_test::failure {block_test::edited {".A(data[0])" ".A(1'b0)"}}
} -result {edited.v line 23: cannot parse '''}

test reader-5 {positional connections are refused} -body {
    block_test::failure {block_test::edited {"(.A(both_n), .Y(both))" "(both_n, both)"}}
} -result {edited.v line 24: instance both_inv: only named connections are read}

test reader-6 {an undeclared net is refused} -body {
    block_test::failure {block_test::edited {"(.A(both_n), .Y(both))" "(.A(both_m), .Y(both))"}}
} -result {edited.v: instance both_inv pin A is on both_m, which is not declared}

test reader-7 {an assign statement is refused at its equals sign} -body {
    block_test::failure {block_test::edited {"endmodule" "assign both = both_n;\nendmodule"}}
} -result {edited.v line 29: cannot parse '='}

test reader-8 {the last bit of a bus reads and the one past it fails} -body {
    list [dict get [block_test::edited {".B(data[1])" ".B(data[1])"}] instances both_gate pins B] \
        [block_test::failure {block_test::edited {".B(data[1])" ".B(data[2])"}}]
} -result {{data[1]} {edited.v: instance both_gate pin B: data[2] is outside [1:0]}}

test reader-9 {a whole bus on one pin is refused} -body {
    block_test::failure {block_test::edited {".B(data[1])" ".B(data)"}}
} -result {edited.v: instance both_gate pin B takes the whole bus data}

test reader-10 {a module without endmodule fails} -body {
    block_test::failure {block_test::edited {endmodule {}}}
} -result {edited.v line 27: the module ends without endmodule}

test reader-11 {an instance named twice fails} -body {
    block_test::failure {block_test::edited {"endmodule" "rrsrc__inv_1 both_inv (.A(both), .Y(both_n));\nendmodule"}}
} -result {edited.v line 29: instance both_inv appears twice}

test reader-12 {a pin connected twice fails} -body {
    block_test::failure {block_test::edited {".Y(both))" ".Y(both), .A(both))"}}
} -result {edited.v line 24: instance both_inv connects A twice}

test reader-13 {an escaped name reads as the plain name, and a comment is skipped} -body {
    set design [block_test::edited {".A(both_n), .Y(both))" ".A(\\both_n ), .Y(both)) /* .A(data[5]) */"}]
    dict get $design instances both_inv pins
} -result {A both_n Y both}

test reader-14 {a block comment left open fails} -body {
    block_test::failure {block_test::edited {"/* reset and tie */" "/* reset and tie"}}
} -result {edited.v: a block comment is not closed}

test reader-15 {a second module fails} -body {
    block_test::failure {block_test::edited {"endmodule" "endmodule\nmodule other ();\nendmodule"}}
} -result {edited.v line 30: text after endmodule}

test reader-16 {a reg declaration is refused} -body {
    block_test::failure {block_test::edited {"wire both;" "reg both;"}}
} -result {edited.v line 17: cannot parse 'reg'}

test reader-17 {a port without a direction fails, and so does a direction off the port list} -body {
    list [block_test::failure {block_test::edited {"input        clk;" "wire clk;"}}] \
        [block_test::failure {block_test::edited {"wire both;" "input both;"}}]
} -result {{edited.v: port clk has no direction} {edited.v: both is declared input but is not in the port list}}

# THE BLOCK'S OWN NETLIST
test src-block-1 {src_block uses every rrsrc logic cell and buf_2 drives four or more pins} -body {
    set design [netlist::read [file join $root block src_block src_block.v]]
    set masters {}
    set keep {}
    dict for {instance record} [dict get $design instances] {
        dict incr masters [dict get $record master]
        foreach pin [dict keys [dict get $record pins]] {
            dict set keep $instance/$pin 1
        }
    }
    set members [netlist::nets $design $keep]
    set buffered {}
    dict for {instance record} [dict get $design instances] {
        if {[dict get $record master] eq "rrsrc__buf_2"} {
            lappend buffered [expr {[llength [lindex [dict get $members $instance/X] 1]] - 1}]
        }
    }
    set absent {}
    foreach cell {inv_1 inv_2 buf_2 nand2_1 nor2_1 aoi21_1 oai21_1 conb_1} {
        if {![dict exists $masters rrsrc__$cell]} {
            lappend absent $cell
        }
    }
    list $absent [expr {[llength $buffered] && [tcl::mathfunc::min {*}$buffered] >= 4}]
} -result {{} 1}
