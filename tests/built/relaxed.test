# The relaxed-rule check on the built cells: every rr12t cell has no marker;
# the rrsrc counts are printed as the measure of what the retargeter
# changed and gate nothing; every kit deck rule on the layers the cells draw
# is a row of tech/rules.tcl or is named there as not used.
# RISEROWS_GDS names another folder that holds rr12t/ and rrsrc/ GDS.
source [file join $root tests built case_flow.tcl]

proc relaxed_gds {library} {
    set folder [expr {[info exists ::env(RISEROWS_GDS)] ? $::env(RISEROWS_GDS) : [file join $::root build gds]}]
    return [file join $folder $library]
}
proc relaxed_cells {} {
    return [lmap script [lsort [glob [file join $::root cells rr12t *.tcl]]] {file rootname [file tail $script]}]
}
# Status and output of the runner on one cell.
proc relaxed_run {library cell} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "PYTHON_EXE is not set"}]
    set name ${library}__$cell
    set report [file join $::root build test relaxed $name.lyrdb]
    file mkdir [file dirname $report]
    set status 0
    if {[catch {exec $python [file join $::root drc relaxed.py] [file join [relaxed_gds $library] $name.gds] $name $report 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status $lines]
}

# The kit deck's output names with the GDS layers behind each, following
# its assignments, for the rules that touch any of the given layers.
proc relaxed_kit_rules {deck drawn} {
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    set layers [dict create]
    set found [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {[string match "#*" $line]} {
            continue
        }
        set used {}
        foreach {- number datatype} [regexp -all -inline {(?:polygons|input)\(\s*(\d+)\s*,\s*(\d+)\s*\)} $line] {
            lappend used $number/$datatype
        }
        foreach {- number datatype} [regexp -all -inline {"(\d+)/(\d+)"} $line] {
            lappend used $number/$datatype
        }
        foreach word [regexp -all -inline {[A-Za-z_]\w*} $line] {
            if {[dict exists $layers $word]} {
                lappend used {*}[dict get $layers $word]
            }
        }
        set used [lsort -unique $used]
        if {[regexp {^(\w+)\s*=[^=]} $line - name]} {
            dict set layers $name $used
        }
        foreach {- rule} [regexp -all -inline {\.output\(\s*["']([^"']+)["']} $line] {
            foreach layer $used {
                if {$layer in $drawn} {
                    dict set found $rule 1
                }
            }
        }
    }
    return [dict keys $found]
}

test relaxed-built-1 {every rr12t cell has no relaxed-rule marker} -body {
    set bad {}
    foreach cell [relaxed_cells] {
        lassign [relaxed_run rr12t $cell] status lines
        if {$status != 0 || [lindex $lines end] ne "relaxed deck: 0 markers"} {
            lappend bad "rr12t__$cell: [join $lines {; }]"
        }
    }
    join $bad \n
} -result {}

test relaxed-built-2 {the rrsrc cells run; their counts are printed and gate nothing} -body {
    set bad {}
    foreach cell [relaxed_cells] {
        lassign [relaxed_run rrsrc $cell] status lines
        if {$status ni {0 1}} {
            lappend bad "rrsrc__$cell: [join $lines {; }]"
            continue
        }
        foreach line $lines {
            if {[string match "rule *" $line] || [string match "relaxed deck:*" $line]} {
                puts "rrsrc__$cell $line"
            }
        }
    }
    join $bad \n
} -result {}

test relaxed-built-3 {every kit deck rule on the drawn layers is a row or is named as not used} -body {
    set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    # diff tap poly licon li mcon met1 nwell nsdm psdm lvtn hvtp npc
    set drawn {65/20 65/44 66/20 66/44 67/20 67/44 68/20 64/20 93/44 94/20 125/44 78/44 95/20}
    set known [rules::ids]
    foreach id [rules::ids] {
        lappend known {*}[dict get [rules::row $id] deck]
    }
    set rules [relaxed_kit_rules $deck $drawn]
    set missing {}
    foreach rule $rules {
        if {$rule in $known} {
            continue
        }
        set named 0
        foreach {pattern reason} $rules::not_used {
            if {[string match $pattern $rule] && [string length $reason] >= 10} {
                set named 1
            }
        }
        if {!$named} {
            lappend missing $rule
        }
    }
    list [expr {[llength $rules] > 50}] $missing
} -result {1 {}}

test relaxed-built-4 {a licon spacing one grid step below relaxed fails the relaxed check and passes the kit deck} -body {
    set python $::env(PYTHON_EXE)
    set folder [file join $::root build test relaxed]
    file mkdir $folder
    set gds [file join $folder relaxed_licon2_below.gds]
    exec $python [file join $::root tests cases relaxed_licon2_below.py] $gds
    set results {}
    foreach command [list [list drc/relaxed.py $gds relaxed_licon2 [file join $folder below.lyrdb]] \
            [list drc/kit_deck.py $gds relaxed_licon2 - [file join $folder below_kit.lyrdb]]] {
        set status 0
        if {[catch {exec $python {*}[lreplace $command 0 0 [file join $::root [lindex $command 0]]] 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] end]
        }
        set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
        lappend results $status [lsearch -all -inline -regexp $lines {^(rule |relaxed deck|kit deck)}]
    }
    set results
} -result {1 {{rule licon.2 1} {relaxed deck: 1 markers}} 0 {{kit deck: 0 markers}}}

test relaxed-built-5 {the same spacing at the relaxed value passes the relaxed check} -body {
    set python $::env(PYTHON_EXE)
    set folder [file join $::root build test relaxed]
    file mkdir $folder
    set gds [file join $folder relaxed_licon2_at.gds]
    exec $python [file join $::root tests cases relaxed_licon2_at.py] $gds
    set status 0
    if {[catch {exec $python [file join $::root drc relaxed.py] $gds relaxed_licon2 [file join $folder at.lyrdb] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {relaxed deck: 0 markers}}

# signoff's drc (the kit's KLayout deck and Magic's full rules) on a
# configuration that holds only the case below the relaxed value.
test relaxed-built-6 {signoff's drc passes the licon spacing one grid step below relaxed} -body {
    set gds [file join $::root build cases relaxed_licon2_below.gds]
    file mkdir [file dirname $gds]
    exec $::env(PYTHON_EXE) [file join $::root tests cases relaxed_licon2_below.py] $gds
    case_flow::signoff_drc relaxed_licon2_below.toml
} -result {0 1 1}

# DRAWN CASES OF CT.4 AND LICON.9
# Each case is drawn by its script into build/test/relaxed and run through
# the relaxed deck, which gives its status and its rule and count lines.
proc relaxed_drawn {script top} {
    set python $::env(PYTHON_EXE)
    set folder [file join $::root build test relaxed]
    file mkdir $folder
    set name [file rootname $script]
    set gds [file join $folder $name.gds]
    exec $python [file join $::root tests cases $script] $gds
    set status 0
    if {[catch {exec $python [file join $::root drc relaxed.py] $gds $top [file join $folder $name.lyrdb] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    list $status [lsearch -all -inline -regexp $lines {^(rule |relaxed deck)}]
}

# signoff's drc on a configuration that holds one drawn case.
proc relaxed_signoff_drc {script config} {
    set gds [file join $::root build cases [file rootname $script].gds]
    file mkdir [file dirname $gds]
    exec $::env(PYTHON_EXE) [file join $::root tests cases $script] $gds
    case_flow::signoff_drc $config
}

test relaxed-built-7 {li1 0.015 um past an mcon on one side fails ct.4 of the relaxed check} -body {
    relaxed_drawn relaxed_ct4_below.py relaxed_ct4
} -result {1 {{rule ct.4 1} {relaxed deck: 1 markers}}}

test relaxed-built-8 {li1 0.020 um past the mcon passes the relaxed check} -body {
    relaxed_drawn relaxed_ct4_at.py relaxed_ct4
} -result {0 {{relaxed deck: 0 markers}}}

test relaxed-built-9 {signoff's drc passes li1 0.015 um past the mcon} -body {
    relaxed_signoff_drc relaxed_ct4_below.py relaxed_ct4_below.toml
} -result {0 1 1}

test relaxed-built-10 {a poly contact 0.250 um from p+ diffusion fails licon.9 of the relaxed check} -body {
    relaxed_drawn relaxed_licon9_below.py relaxed_licon9
} -result {1 {{rule licon.9 1} {relaxed deck: 1 markers}}}

test relaxed-built-11 {the poly contact 0.255 um from p+ diffusion passes the relaxed check} -body {
    relaxed_drawn relaxed_licon9_at.py relaxed_licon9
} -result {0 {{relaxed deck: 0 markers}}}

test relaxed-built-12 {signoff's drc passes the poly contact 0.250 um from p+ diffusion} -body {
    relaxed_signoff_drc relaxed_licon9_below.py relaxed_licon9_below.toml
} -result {0 1 1}

test relaxed-built-13 {an mcon 0.005 um out of its li1 fails ct.4 of the relaxed check} -body {
    relaxed_drawn relaxed_ct4_out.py relaxed_ct4
} -result {1 {{rule ct.4 1} {relaxed deck: 1 markers}}}

test relaxed-built-14 {an mcon on the edge of its li1 fails ct.4 of the relaxed check} -body {
    relaxed_drawn relaxed_ct4_edge.py relaxed_ct4
} -result {1 {{rule ct.4 1} {relaxed deck: 1 markers}}}
