# Source cases drawn in tests/cases, taken through Magic, the retargeter,
# Magic again, the relaxed deck and the source against target check. Each
# case has its own folder under build/test/cases.

namespace eval case_flow {
    variable work [file join $::root build test cases]
    variable built {}     ;# case folders whose source this run made
}

# SCRIPT is a path under magic/ or an absolute path.
proc case_flow::magic {log script args} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rc [file join $::root magic $script] {*}$args </dev/null >>$log 2>@1
}

# Exit status and lines of a command, without Tcl's closing line.
proc case_flow::run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code end] : "failed: $output"}]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status $lines]
}

proc case_flow::folder {name} {
    variable work
    return [file join $work $name]
}

# The source cell of a case script, built afresh once per run of the tests.
proc case_flow::source_cell {name} {
    variable built
    set folder [folder $name]
    set mag [file join $folder source rrsrc__$name.mag]
    if {$folder ni $built} {
        file delete -force $folder
        lappend built $folder
        file mkdir [file join $folder source]
        magic [file join $folder source.log] build_cell.tcl \
            [file join $::root tests cases retarget_$name.tcl] [file join $folder source]
    }
    return $mag
}

# The retargeter on a case: its status and its log and report lines.
proc case_flow::retarget {name} {
    set folder [folder $name]
    file mkdir [file join $folder scripts]
    return [run tclsh [file join $::root retarget retarget.tcl] -out [file join $folder scripts] [source_cell $name]]
}

# The target cell of a case, built once from the script the retargeter
# wrote, with its GDS.
proc case_flow::target_cell {name} {
    set folder [folder $name]
    set script [file join $folder scripts $name.tcl]
    set gds [file join $folder gds rr12t__$name.gds]
    source_cell $name
    if {[file exists $gds]} {
        return $gds
    }
    if {![file exists $script]} {
        lassign [retarget $name] status lines
        if {$status != 0} {
            error "$name: the retargeter failed: [join $lines {; }]"
        }
    }
    set log [file join $folder target.log]
    magic $log build_cell.tcl $script [file join $folder target]
    magic $log write_views.tcl [file join $folder target] [file join $folder lef] [file join $folder gds] rr12t__$name
    return $gds
}

# A library's tap cell from its committed script, with its LEF and GDS in
# VIEWS/lef and VIEWS/gds beside a case's, so that signoff can place it.
proc case_flow::tap {library views} {
    set log [file join $views taps.log]
    set taps [file join $views taps $library]
    magic $log build_cell.tcl [file join $::root cells $library tap_1.tcl] $taps
    magic $log write_views.tcl $taps [file join $views lef] [file join $views gds] ${library}__tap_1
}

# signoff's drc on a configuration of tests/cases, run from the root: the
# exit status, the count of PASS drc lines and whether the verdict is PARTIAL.
proc case_flow::signoff_drc {config {out ""}} {
    set command [list signoff run tests/cases/$config --only drc -j 1]
    if {$out ne ""} {
        lappend command --out $out
    }
    set here [pwd]
    cd $::root
    set status [catch {exec {*}$command 2>@1} output]
    cd $here
    set lines [split [string trim $output] \n]
    list $status [llength [lsearch -all -regexp $lines {^PASS +drc }]] [string match "SIGNOFF PARTIAL*" [lindex $lines end]]
}

proc case_flow::relaxed {name} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "PYTHON_EXE is not set"}]
    set folder [folder $name]
    return [run $python [file join $::root drc relaxed.py] [file join $folder gds rr12t__$name.gds] rr12t__$name \
        [file join $folder relaxed.lyrdb]]
}

proc case_flow::source_target {name} {
    set folder [folder $name]
    return [run tclsh [file join $::root checks source_target.tcl] [file join $folder source] [file join $folder target] \
        [file join $folder source_target] $name]
}

# The site lines of the retargeter's report for one cell.
proc case_flow::sites {lines name} {
    return [lsearch -all -inline -glob $lines "site $name *"]
}
