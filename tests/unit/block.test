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
