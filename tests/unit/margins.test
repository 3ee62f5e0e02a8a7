source [file join $root retarget retarget.tcl]

namespace eval margins_test {}

proc margins_test::li1_cell {name boxes} {
    set objects {}
    foreach box $boxes {
        lappend objects [dict create layer li1 over {} role piece type locali box $box]
    }
    return [dict create name $name file $name width 276 height 816 objects $objects pins {}]
}

# The margins under a round limit, with a fresh choices array so that no
# enclosure side chosen by another test is reused.
proc margins_test::margins {cell rounds} {
    set saved $retarget::max_rounds
    set retarget::max_rounds $rounds
    array set choices {}
    set failed [catch {retarget::margins $cell choices} result]
    set retarget::max_rounds $saved
    if {$failed} {
        return "error: $result"
    }
    return "rounds [dict get $result rounds]"
}

# The x solve that parts the two strips side by side also shifts the upper
# strip left, toward the corner of the left one, and only the second round
# mends that corner.
set margins_test::corner [margins_test::li1_cell corner {{137 326 179 421} {184 315 234 353} {196 443 255 549}}]

# The y solve that parts the middle strip from the narrow one below lifts it
# toward the corner of the upper left strip, so li.3 breaks again in x while
# the narrow strip's li.1 is mended.
set margins_test::narrow [margins_test::li1_cell narrow {{152 284 203 346} {71 368 130 445} {157 206 194 275}}]

test margins-rounds-1 {a cell that needs two rounds fails in one, naming the cell and the rule} -body {
    list [margins_test::margins $margins_test::corner 8] [margins_test::margins $margins_test::corner 1]
} -result {{rounds 2} {error: corner: the margins do not converge in 1 rounds; still broken: li.3}}

test margins-rounds-2 {a cell that one solve mends passes with a limit of one round} -body {
    margins_test::margins [margins_test::li1_cell gap {{100 300 140 400} {177 300 217 400}}] 1
} -result {rounds 1}

test margins-rounds-3 {the message names only the rules still broken after the last round} -body {
    list [margins_test::margins $margins_test::narrow 8] [margins_test::margins $margins_test::narrow 1]
} -result {{rounds 2} {error: narrow: the margins do not converge in 1 rounds; still broken: li.3}}

test margins-rounds-4 {a limit of no rounds gives the message for a broken cell} -body {
    margins_test::margins [margins_test::li1_cell gap {{100 300 140 400} {177 300 217 400}}] 0
} -result {error: gap: the margins do not converge in 0 rounds; still broken: li.3}

test margins-rounds-5 {a limit of no rounds passes a cell that breaks nothing} -body {
    margins_test::margins [margins_test::li1_cell clean {{100 300 140 400} {178 300 218 400}}] 0
} -result {rounds 0}
