# The joint case, through the retargeter and through a copy without joint edges.
source [file join $root tests built case_flow.tcl]

file delete -force [case_flow::folder joint_jog] [file join $root build test joints]

# Cells and views of the case folder, each built once.
proc joints_target {} {
    set gds [file join [case_flow::folder joint_jog] gds rr12t__joint_jog.gds]
    if {![file exists $gds]} {
        case_flow::target_cell joint_jog
    }
    return $gds
}

# A tap cell from its committed script, with its views beside the case's.
proc joints_tap {library views} {
    set folder [case_flow::folder joint_jog]
    set log [file join $folder taps.log]
    set taps [file join $folder taps $library]
    case_flow::magic $log build_cell.tcl [file join $::root cells $library tap_1.tcl] $taps
    case_flow::magic $log write_views.tcl $taps [file join $views lef] [file join $views gds] ${library}__tap_1
}

# Exit status, the count of PASS drc lines and whether the verdict is PARTIAL.
proc joints_signoff {config out} {
    set here [pwd]
    cd $::root
    set status [catch {exec signoff run $config --only drc --out $out -j 2 2>@1} output]
    cd $here
    set lines [split [string trim $output] \n]
    list $status [llength [lsearch -all -regexp $lines {^PASS +drc }]] [string match "SIGNOFF PARTIAL*" [lindex $lines end]]
}

# The case through a copy of the retargeter with the patch applied, in a
# work folder of its own: the relaxed check's status and its count lines.
proc joints_without_edges {} {
    set work [file join $::root build test joints]
    set copy [file join $work copy]
    file mkdir $copy
    foreach part {retarget tech magic} {
        file copy -force [file join $::root $part] $copy
    }
    lassign [case_flow::run patch -p1 -s -d $copy -i [file join $::root tests cases retarget_no_joints.patch]] status lines
    if {$status != 0} {
        error "the patch does not apply: [join $lines {; }]"
    }
    set saved $case_flow::work
    set case_flow::work $work
    try {
        set scripts [file join [case_flow::folder joint_jog] scripts]
        file mkdir $scripts
        lassign [case_flow::run tclsh [file join $copy retarget retarget.tcl] -out $scripts \
            [case_flow::source_cell joint_jog]] status lines
        if {$status != 0} {
            return [list retarget $status $lines]
        }
        case_flow::target_cell joint_jog
        lassign [case_flow::relaxed joint_jog] status lines
    } finally {
        set case_flow::work $saved
    }
    return [list $status [lsearch -all -inline -regexp $lines {^(rule |relaxed deck)}]]
}

# SOURCE
test joints-built-1 {the jog case's source passes signoff's drc between its own taps} -body {
    set folder [case_flow::folder joint_jog]
    set views [file join $folder source_views]
    set source [case_flow::source_cell joint_jog]
    case_flow::magic [file join $folder views.log] write_views.tcl [file dirname $source] \
        [file join $views lef] [file join $views gds] rrsrc__joint_jog
    joints_tap rrsrc $views
    joints_signoff tests/cases/retarget_joint_jog_source.toml [file join $folder source_signoff]
} -result {0 1 1}

# TARGET
test joints-built-2 {the case retargets with its joints kept and no relaxed marker} -body {
    lassign [case_flow::retarget joint_jog] status
    joints_target
    lassign [case_flow::relaxed joint_jog] relaxed lines
    list $status $relaxed [lindex $lines end]
} -result {0 0 {relaxed deck: 0 markers}}

test joints-built-3 {the target matches its source} -body {
    joints_target
    lassign [case_flow::source_target joint_jog] status lines
    list $status [llength [lsearch -all -glob $lines "joint_jog: match: *"]]
} -result {0 1}

test joints-built-4 {signoff's drc passes the target between its own taps} -body {
    set folder [case_flow::folder joint_jog]
    joints_target
    joints_tap rr12t $folder
    joints_signoff tests/cases/retarget_joint_jog.toml [file join $folder target_signoff]
} -result {0 1 1}

# PLANTED PATCH
# Without the edges the solve leaves the input pads behind as the gates and
# the strip above move right, so the li1 jog ends 0.055 um wide and both
# poly joints 0.045 um.
test joints-built-5 {without joint edges the target breaks li.1 and poly.1a} -body {
    joints_without_edges
} -result {1 {{rule li.1 2} {rule poly.1a 2} {relaxed deck: 4 markers}}}
