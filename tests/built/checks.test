# Source against target LVS. The rr12t cells are built here from
# cells/rr12t, the rrsrc cells are those of the project's build.
namespace eval checks_built {
    variable work [file join $::root build checks built]
    variable sources [file join $::root build mag rrsrc]
    variable magicrc [expr {[info exists ::env(PDK_ROOT)]
        ? [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] : "PDK_ROOT is not set"}]
}
file delete -force $checks_built::work
file mkdir $checks_built::work

proc checks_built::cells {} {
    set names {}
    foreach script [lsort [glob [file join $::root cells rr12t *.tcl]]] {
        lappend names [file rootname [file tail $script]]
    }
    return $names
}

proc checks_built::build {script outdir} {
    variable magicrc
    file mkdir $outdir
    set log [file join $outdir [file rootname [file tail $script]].log]
    exec magic -dnull -noconsole -rcfile $magicrc [file join $::root magic build_cell.tcl] $script $outdir \
        </dev/null >$log 2>@1
}

# Runs the check and returns its exit status and its lines. PATH replaces
# the search path when given.
proc checks_built::check {targets name cells {path ""}} {
    variable sources
    variable work
    set command [list tclsh [file join $::root checks source_target.tcl] $sources $targets \
        [file join $work $name] {*}$cells]
    if {$path ne ""} {
        set command [list env PATH=$path {*}$command]
    }
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status [split [string trim $output] \n]]
}

# A copy of one cell script with a planted patch, built into the copy.
proc checks_built::planted {name cell patch} {
    variable work
    set copy [file join $work $name]
    file mkdir [file join $copy cells rr12t]
    file copy [file join $::root cells rr12t $cell.tcl] [file join $copy cells rr12t $cell.tcl]
    exec patch -d $copy -p1 -i [file join $::root tests cases $patch]
    build [file join $copy cells rr12t $cell.tcl] [file join $copy mag]
    return [file join $copy mag]
}

# EVERY CELL
test checks-built-1 {every rr12t cell matches its rrsrc source, and tap_1 and fill_1 are compared by port layers} -body {
    set targets [file join $checks_built::work mag]
    foreach cell [checks_built::cells] {
        checks_built::build [file join $root cells rr12t $cell.tcl] $targets
    }
    lassign [checks_built::check $targets cells [checks_built::cells]] status lines
    set unmatched {}
    foreach line [lrange $lines 0 end-1] {
        if {![string match "*: match: netgen: Circuits match uniquely. *" $line]
                && ![regexp {^(tap_1|fill_1): ports only: no devices, netgen not run; port layers same in both: } $line]} {
            lappend unmatched $line
        }
    }
    if {[llength $unmatched]} {
        puts [join $lines \n]
    }
    list $status [expr {[llength $lines] - 1}] $unmatched [string match "* 0 failed, *" [lindex $lines end]]
} -result [list 0 [llength [checks_built::cells]] {} 1]

# PLANTED FAULTS
test checks-built-2 {A1 and B1 of aoi21_1 swapped fail on the pins} -body {
    set targets [checks_built::planted swap aoi21_1 checks_aoi21_swap.patch]
    lassign [checks_built::check $targets swap_check aoi21_1] status lines
    list $status [lindex $lines 0]
} -match glob -result {1 {aoi21_1: FAIL: netgen: Top level cell failed pin matching. *}}

test checks-built-3 {inv_1 without the licon cuts of its outer nFET source fails} -body {
    set targets [checks_built::planted cut inv_1 checks_source_cuts_removed.patch]
    lassign [checks_built::check $targets cut_check inv_1] status lines
    list $status [lindex $lines 0]
} -match glob -result {1 {inv_1: FAIL: netgen: *}}

# CHECK THAT CANNOT RUN
test checks-built-4 {a missing target layout fails without a run} -body {
    lassign [checks_built::check [file join $checks_built::work none] missing inv_1] status lines
    list $status [lindex $lines 0]
} -match glob -result {1 {inv_1: FAIL: no target layout *rr12t__inv_1.mag}}

test checks-built-5 {without netgen on the path the check fails} -body {
    set bin [file join $checks_built::work bin]
    file mkdir $bin
    file link -symbolic [file join $bin magic] [auto_execok magic]
    set targets [file join $checks_built::work no_netgen_mag]
    checks_built::build [file join $root cells rr12t inv_1.tcl] $targets
    lassign [checks_built::check $targets no_netgen inv_1 $bin:/usr/bin:/bin] status lines
    list $status [lindex $lines 0]
} -match glob -result {1 {inv_1: FAIL: netgen failed: couldn't execute "netgen"*}}
