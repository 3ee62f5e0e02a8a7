# The joint case, through the retargeter and through a copy without joint edges.
source [file join $root tests built case_flow.tcl]

file delete -force [file join $root build test joints]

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
        set source [case_flow::source_cell joint_jog]
        lassign [case_flow::run tclsh [file join $copy retarget retarget.tcl] -out \
            [file join [case_flow::folder joint_jog] scripts] $source] status lines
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
    case_flow::tap rrsrc $views
    case_flow::signoff_drc retarget_joint_jog_source.toml [file join $folder source_signoff]
} -result {0 1 1}

# TARGET
test joints-built-2 {the case retargets with its joints kept and no relaxed marker} -body {
    lassign [case_flow::retarget joint_jog] status
    case_flow::target_cell joint_jog
    lassign [case_flow::relaxed joint_jog] relaxed lines
    list $status $relaxed [lindex $lines end]
} -result {0 0 {relaxed deck: 0 markers}}

test joints-built-3 {the target matches its source} -body {
    case_flow::target_cell joint_jog
    lassign [case_flow::source_target joint_jog] status lines
    list $status [llength [lsearch -all -glob $lines "joint_jog: match: *"]]
} -result {0 1}

test joints-built-4 {signoff's drc passes the target between its own taps} -body {
    set folder [case_flow::folder joint_jog]
    case_flow::target_cell joint_jog
    case_flow::tap rr12t $folder
    case_flow::signoff_drc retarget_joint_jog.toml [file join $folder target_signoff]
} -result {0 1 1}

# PLANTED PATCH
# Without the edges the solve leaves the input pads behind as the gates and
# the strip above move right, so the li1 jog ends 0.055 um wide and both
# poly joints 0.045 um.
test joints-built-5 {without joint edges the target breaks li.1 and poly.1a} -body {
    joints_without_edges
} -result {1 {{rule li.1 2} {rule poly.1a 2} {relaxed deck: 4 markers}}}
