# Usage: tclsh retarget/retarget.tcl SOURCE.mag OUT.tcl
#        tclsh retarget/retarget.tcl ?-report FILE? -out FOLDER SOURCE.mag...
# The second form writes FOLDER/NAME.tcl for each rrsrc__NAME.mag.

set retarget_here [file dirname [file normalize [info script]]]
source [file join $retarget_here .. magic limits.tcl]
source [file join $retarget_here .. tech rules.tcl]
foreach part {read shapes model stretch pins graph margins joints widen contacts write} {
    source [file join $retarget_here $part.tcl]
}
unset part

# ONE CELL
# Returns the script text and the log and report lines.
proc retarget::run {source_path} {
    set layout [read_mag $source_path]
    set source_cell [model $layout]
    array set choices {}
    set cell [stretch $source_cell]
    set cell [compact $cell choices]
    set cell [fit $cell choices]
    set cell [double_cuts $cell]
    check_result $cell $source_cell

    set name [dict get $cell name]
    set site [template_steps [limits::template target] site_width]
    set before [dict get $cell source_sites]
    set after [expr {[dict get $cell width] / $site}]
    set log {}
    set report {}
    set text "$name: $before sites to $after"
    set forced {}
    foreach entry [dict get $cell site_reports] {
        foreach added [dict get $entry sites] {
            lassign $added index rule
            lappend forced "site $index for $rule"
            lappend report "site $name $index $rule"
        }
        set growth {}
        dict for {rule amount} [dict get $entry growth] {
            lappend growth "$rule [um $amount]"
        }
        append text " (critical path growth: [join $growth {, }] um)"
    }
    foreach added [dict get $cell added_sites] {
        lassign $added index x reason
        lappend forced "site $index for $reason, inserted at x $x um"
        lappend report "site $name $index $reason"
    }
    if {[llength $forced]} {
        append text "; [join $forced {; }]"
    }
    append text "; [dict get $cell rounds] rounds"
    lappend log $text
    foreach entry [dict get $cell pin_report] {
        lassign $entry pin how box
        lappend log "$name: pin $pin landing $how at $box"
    }
    set doubled 0
    set dogbones 0
    set singles {}
    foreach entry [dict get $cell contact_report] {
        lassign $entry verdict layer kind box reason
        if {$verdict eq "doubled"} {
            incr doubled
            if {$reason eq "dogbone"} {
                incr dogbones
            }
        } else {
            lappend singles "$kind $layer at $box: $reason"
        }
    }
    lappend log "$name: contacts: $doubled doubled ($dogbones by a dogbone), [llength $singles] single"
    foreach single $singles {
        lappend log "$name: single $single"
    }
    lappend report "cell $name $before $after"
    return [dict create script [script $cell $source_path] log $log report $report cell $cell]
}

proc retarget::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc retarget::main {arguments} {
    set report_path ""
    set out ""
    set sources {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -report { set arguments [lassign $arguments report_path] }
            -out    { set arguments [lassign $arguments out] }
            default { lappend sources $word }
        }
    }
    if {$out eq ""} {
        if {[llength $sources] != 2} {
            error "usage: tclsh retarget/retarget.tcl SOURCE.mag OUT.tcl, or -out FOLDER SOURCE.mag..."
        }
        lassign $sources source target
        set jobs [list $source $target]
    } else {
        if {![llength $sources]} {
            error "no source cells given"
        }
        set jobs {}
        foreach source $sources {
            lappend jobs $source [file join $out "[cell_name $source].tcl"]
        }
    }
    variable most_added_sites
    set lines [list "limit $most_added_sites added sites per cell"]
    foreach {source target} $jobs {
        set result [run $source]
        write_file $target [dict get $result script]
        foreach line [dict get $result log] {
            puts $line
        }
        lappend lines {*}[dict get $result report]
    }
    foreach line $lines {
        puts $line
    }
    if {$report_path ne ""} {
        write_file $report_path "[join $lines \n]\n"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {retarget::main $argv} message]} {
        puts stderr "retarget: $message"
        exit 1
    }
}
