# The contact redundancy check (checks/redundancy.py) on small GDS written
# by tests/cases/redundancy_cases.py.

proc redundancy_run {args} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "PYTHON_EXE is not set"}]
    set status 0
    if {[catch {exec $python [file join $::root checks redundancy.py] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status $lines]
}
proc redundancy_case {case} {
    set folder [file join $::root build test redundancy]
    file mkdir $folder
    set gds [file join $folder $case.gds]
    exec $::env(PYTHON_EXE) [file join $::root tests cases redundancy_cases.py] $case $gds
    return [redundancy_run $gds redundancy_$case]
}

# SINGLES
test redundancy-1 {a terminal with one cut on a strip wide enough for two fails} -body {
    lassign [redundancy_case wide_single] status lines
    list $status [lindex $lines end] [llength [lsearch -all $lines "unconfirmed redundancy_wide_single ndiff (0.000 0.710 0.800 1.230) *"]]
} -result {1 {redundancy: 2 singles, 1 unconfirmed} 1}

test redundancy-2 {nand2_1 with both outer pFET sources single lists two singles, one per source} -body {
    lassign [redundancy_case nand2_pfet] status lines
    set sources {}
    foreach box {{0.145 2.580 0.450 3.000} {2.770 2.580 3.075 3.000}} {
        lappend sources [llength [lsearch -all $lines "single redundancy_nand2_pfet pdiff ($box) *: diff strip *"]]
    }
    list $status $sources [lindex $lines end]
} -result {0 {1 1} {redundancy: 3 singles, 0 unconfirmed}}

test redundancy-3 {a doubled terminal beside a single one, doubled first} -body {
    lassign [redundancy_case doubled_left] status lines
    list $status [lrange $lines 0 end-1] [lindex $lines end]
} -match glob -result {0 {{single redundancy_doubled_left ndiff (1.300 0.710 1.605 1.230) cut at 1.375 0.885: diff strip *}} {redundancy: 1 singles, 0 unconfirmed}}

test redundancy-4 {a doubled terminal beside a single one, single first} -body {
    lassign [redundancy_case doubled_right] status lines
    list $status [lrange $lines 0 end-1] [lindex $lines end]
} -match glob -result {0 {{single redundancy_doubled_right ndiff (0.000 0.710 0.305 1.230) cut at 0.060 0.885: diff strip *}} {redundancy: 1 singles, 0 unconfirmed}}

# CANNOT RUN
test redundancy-5 {a missing GDS cannot be checked} -body {
    redundancy_run [file join $::root build test redundancy nokit.gds] nokit
} -match glob -result {2 {{redundancy: no GDS *nokit.gds} {redundancy: not run}}}

test redundancy-6 {an unreadable GDS cannot be checked} -setup {
    set folder [file join $::root build test redundancy]
    file mkdir $folder
    set channel [open [file join $folder garbled.gds] w]
    puts $channel "not a stream file"
    close $channel
} -body {
    lassign [redundancy_run [file join $folder garbled.gds] garbled] status lines
    list $status [string match "redundancy: cannot read *" [lindex $lines 0]] [lindex $lines end]
} -result {2 1 {redundancy: not run}}

test redundancy-7 {a licon shape that is not one cut is a layer the check cannot read} -body {
    redundancy_case square_licon
} -result {2 {{redundancy: redundancy_square_licon: the licon shape at 0.420 0.800 0.590 1.140 is not one 0.17 um cut} {redundancy: not run}}}

test redundancy-8 {a cell with nothing on mcon and met1 cannot be checked} -body {
    redundancy_case no_mcon
} -result {2 {{redundancy: redundancy_no_mcon: no shapes on mcon, met1} {redundancy: not run}}}

test redundancy-9 {a top cell the GDS does not hold cannot be checked} -body {
    set folder [file join $::root build test redundancy]
    file mkdir $folder
    exec $::env(PYTHON_EXE) [file join $::root tests cases redundancy_cases.py] wide_single [file join $folder top.gds]
    lindex [redundancy_run [file join $folder top.gds] nokit] 0
} -result 2

# FILLER
test redundancy-10 {a cell with no device layer counts only its rail contacts} -body {
    lassign [redundancy_case filler] status lines
    list $status [llength [lsearch -all $lines "single redundancy_filler li1 *"]] [lindex $lines end]
} -result {0 1 {redundancy: 1 singles, 0 unconfirmed}}

test redundancy-11 {poly with nothing on licon or diffusion is not a filler and cannot be checked} -body {
    redundancy_case poly_no_licon
} -result {2 {{redundancy: redundancy_poly_no_licon: no shapes on licon, diff or tap} {redundancy: not run}}}
