source [file join $root tests built case_flow.tcl]

namespace eval retarget_cases {
    variable names {dense_nand3 pinched_nor2 stacked_inv crowded_nor4}
}

# The rule names of the errors in Magic's full DRC of a source case, sorted.
proc retarget_cases::source_drc {name} {
    set mag [case_flow::source_cell $name]
    set folder [case_flow::folder $name]
    case_flow::magic [file join $folder source_drc.log] [file join $::root retarget verify_cell.tcl] \
        [file dirname $mag] rrsrc__$name [file join $folder source_drc]
    set channel [open [file join $folder source_drc rrsrc__$name.drc]]
    set rules {}
    foreach line [split [string trim [read $channel]] \n] {
        if {[regexp {\(([^()]+)\)\s*$} $line - rule]} {
            lappend rules $rule
        } elseif {![string match "total *" $line]} {
            lappend rules $line
        }
    }
    close $channel
    return [lsort -unique $rules]
}

# Signoff's drc of a target between rr12t taps built beside its views.
proc retarget_cases::signoff_drc {name} {
    set folder [case_flow::folder $name]
    case_flow::target_cell $name
    case_flow::tap rr12t $folder
    case_flow::signoff_drc retarget_$name.toml [file join $folder signoff]
}

proc retarget_cases::relaxed {name} {
    case_flow::target_cell $name
    lassign [case_flow::relaxed $name] status lines
    list $status [lindex $lines end]
}

proc retarget_cases::match {name} {
    case_flow::target_cell $name
    lassign [case_flow::source_target $name] status lines
    list $status [lsearch -inline -glob $lines "$name: match: *"] [lsearch -inline -glob $lines "* matched, * failed, *"]
}

# SOURCES
# Every case is a cell of its own, without taps, so LU.2, LU.3 and nwell.4
# are the only errors that a legal source shows.
test retarget-cases-1 {Magic's full DRC finds only the tap rules in every source case} -body {
    set found {}
    foreach name $retarget_cases::names {
        lappend found $name [retarget_cases::source_drc $name]
    }
    set found
} -result {dense_nand3 {LU.2 LU.3 nwell.4} pinched_nor2 {LU.2 LU.3 nwell.4} stacked_inv {LU.2 LU.3 nwell.4} crowded_nor4 {LU.2 LU.3 nwell.4}}

# PIN WITHOUT A CROSSING
# W and L are not compared here. The retargeter's own last check refuses a
# changed device, so a status of 0 already covers them.
test retarget-cases-2 {dense_nand3 takes one added site, for pin C} -body {
    lassign [case_flow::retarget dense_nand3] status lines
    list $status [lsearch -inline -glob $lines "limit *"] [case_flow::sites $lines dense_nand3] \
        [lsearch -inline -glob $lines "cell dense_nand3 *"]
} -result {0 {limit 3 added sites per cell} {{site dense_nand3 4 pin C}} {cell dense_nand3 6 7}}

test retarget-cases-3 {dense_nand3's target has no relaxed marker} -body {
    retarget_cases::relaxed dense_nand3
} -result {0 {relaxed deck: 0 markers}}

test retarget-cases-4 {dense_nand3's target matches its source} -body {
    retarget_cases::match dense_nand3
} -result {0 {dense_nand3: match: netgen: Circuits match uniquely. (6 against 6 devices)} {1 matched, 0 failed, 0 without devices compared by port layers only}}

test retarget-cases-5 {signoff's drc passes dense_nand3's target between taps} -body {
    retarget_cases::signoff_drc dense_nand3
} -result {0 1 1}

# X CYCLE
# Both pins land on the facing ends of their pads and hold them. The y solve
# lifts the VGND strip between the pads, and the x solve then needs more
# room than the landings leave.
test retarget-cases-6 {pinched_nor2 takes one added site, for an x cycle through pin B's landing} -body {
    lassign [case_flow::retarget pinched_nor2] status lines
    list $status [case_flow::sites $lines pinched_nor2] [lsearch -inline -glob $lines "cell pinched_nor2 *"]
} -result {0 {{site pinched_nor2 2 x cycle through fixed, fixed landing locali of pin B at 1.055 1.435 1.245 1.625, li.3, pin, size}} {cell pinched_nor2 5 6}}

test retarget-cases-7 {pinched_nor2's target has no relaxed marker} -body {
    retarget_cases::relaxed pinched_nor2
} -result {0 {relaxed deck: 0 markers}}

test retarget-cases-8 {pinched_nor2's target matches its source} -body {
    retarget_cases::match pinched_nor2
} -result {0 {pinched_nor2: match: netgen: Circuits match uniquely. (4 against 4 devices)} {1 matched, 0 failed, 0 without devices compared by port layers only}}

test retarget-cases-9 {signoff's drc passes pinched_nor2's target between taps} -body {
    retarget_cases::signoff_drc pinched_nor2
} -result {0 1 1}

# Y CYCLE
# rr12t's pFET LVTN band leaves an nFET gate at most 0.565 um of W under
# lvtn.9. The 0.59 um that the stacked cuts need at kit values closes an
# lvtn.9 cycle besides the licon.2 one, and the lvtn.9 cycle is reported.
test retarget-cases-10 {stacked_inv stops on a y cycle that names its rules} -body {
    lassign [case_flow::retarget stacked_inv] status lines
    list $status [lindex $lines end]
} -result {1 {retarget: positive cycle in the stacked_inv y constraints, through fixed, fixed band lvtn at 0.000 2.035 1.840 4.270, lvtn.9}}

# PAST THE COUNT
test retarget-cases-11 {crowded_nor4 needs a fourth site and stops at pin D} -match glob -body {
    lassign [case_flow::retarget crowded_nor4] status lines
    list $status [lindex $lines end]
} -result {1 {retarget: *rrsrc__crowded_nor4.mag: pin D has no free track crossing, with 3 sites added already, the most for one cell}}
