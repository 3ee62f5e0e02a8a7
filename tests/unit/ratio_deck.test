namespace eval ratio_deck_test {
    variable work [file join $::root build test ratio_deck]
}

proc ratio_deck_test::generate {library} {
    variable work
    set deck [file join $work ratio_$library.sp]
    file delete $deck
    exec [info nameofexecutable] [file join $::root benches ratio_deck.tcl] $deck $library 2>@1
    set channel [open $deck]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# CELLS
test ratio-deck-1 {a cell with no inputs is left out of the bench of either library} -body {
    lmap library {rrsrc rr12t} {
        llength [lsearch -all -glob [ratio_deck_test::generate $library] *conb_1*]
    }
} -result {0 0}

test ratio-deck-2 {inv_2 and buf_2 have both copies of both input states, wired like the other cells} -body {
    set lines [ratio_deck_test::generate rr12t]
    list [lsearch -all -inline -glob $lines "xinv_2_*"] [lsearch -all -inline -glob $lines "xbuf_2_*"]
} -result {{{xinv_2_a0_hi 0 0 0 vdd vdd y_inv_2_a0_hi rr12t__inv_2} {xinv_2_a0_lo 0 0 0 vdd vdd y_inv_2_a0_lo rr12t__inv_2} {xinv_2_a1_hi vdd 0 0 vdd vdd y_inv_2_a1_hi rr12t__inv_2} {xinv_2_a1_lo vdd 0 0 vdd vdd y_inv_2_a1_lo rr12t__inv_2}} {{xbuf_2_a0_hi 0 0 0 vdd vdd y_buf_2_a0_hi rr12t__buf_2} {xbuf_2_a0_lo 0 0 0 vdd vdd y_buf_2_a0_lo rr12t__buf_2} {xbuf_2_a1_hi vdd 0 0 vdd vdd y_buf_2_a1_hi rr12t__buf_2} {xbuf_2_a1_lo vdd 0 0 vdd vdd y_buf_2_a1_lo rr12t__buf_2}}}

# A buffer's output is low with A low, so that state gives its low-level
# ratio, the pull-down current over the pull-up's off-current; an inverter's
# is the other way round.
test ratio-deck-3 {the buffer's ratios follow its function, not an inverter's} -body {
    set lines [ratio_deck_test::generate rrsrc]
    lsearch -all -inline -regexp $lines {^let (buf_2|inv_2)_(a[01]|low_ratios\[0\]|high_ratios\[0\]) = }
} -result {{let inv_2_a0 = abs(i(vinv_2_a0_lo)) / abs(i(vinv_2_a0_hi))} {let inv_2_a1 = abs(i(vinv_2_a1_hi)) / abs(i(vinv_2_a1_lo))} {let inv_2_low_ratios[0] = inv_2_a1} {let inv_2_high_ratios[0] = inv_2_a0} {let buf_2_a0 = abs(i(vbuf_2_a0_hi)) / abs(i(vbuf_2_a0_lo))} {let buf_2_a1 = abs(i(vbuf_2_a1_lo)) / abs(i(vbuf_2_a1_hi))} {let buf_2_low_ratios[0] = buf_2_a0} {let buf_2_high_ratios[0] = buf_2_a1}}

test ratio-deck-4 {every logic cell with inputs counts toward the library minimum} -body {
    set lines [ratio_deck_test::generate rrsrc]
    list [lsearch -inline -glob $lines "let low_level_min_ratios = *"] [lsearch -inline -glob $lines "let high_level_min_ratios = *"]
} -result {{let low_level_min_ratios = vector(15)} {let high_level_min_ratios = vector(15)}}
