# Layouts as Magic writes them: sticky labels, and a cell read from GDS.
source [file join $root retarget retarget.tcl]
source [file join $root tests built case_flow.tcl]

test retarget-read-built-1 {nand2_1 with sticky labels, saved by Magic, retargets as the library's own} -body {
    set folder [case_flow::folder sticky]
    file delete -force $folder
    file mkdir $folder
    case_flow::magic [file join $folder magic.log] build_cell.tcl [file join $root tests cases retarget_sticky.tcl] $folder
    set sticky [file join $folder rrsrc__nand2_1.mag]
    set channel [open $sticky]
    set labels [lsearch -all -inline -regexp [split [read $channel] \n] {^[fr]label }]
    close $channel
    set plain [retarget::run [file join $root build mag rrsrc rrsrc__nand2_1.mag]]
    set moved [retarget::run $sticky]
    list [llength $labels] [llength [lsearch -all -inline -regexp $labels {^[fr]label \S+ s }]] \
        [expr {[lrange [split [dict get $moved script] \n] 1 end] eq [lrange [split [dict get $plain script] \n] 1 end]}] \
        [expr {[dict get $moved log] eq [dict get $plain log]}]
} -result {7 7 1 1}

test retarget-read-built-2 {a cell read from GDS keeps its GDS properties and stops at a pin without direction} -body {
    set folder [case_flow::folder from_gds]
    file delete -force $folder
    case_flow::magic [file join $::root build test cases from_gds.log] [file join $root tests cases retarget_from_gds.tcl] \
        [file join $root build gds rrsrc rrsrc__inv_1.gds] rrsrc__inv_1 $folder
    set layout [retarget::read_mag [file join $folder rrsrc__inv_1.mag]]
    set properties [dict get $layout properties]
    catch {retarget::model $layout} message
    list [lsort [lsearch -all -inline -glob [dict keys $properties] GDS_*]] [file tail [dict get $properties GDS_FILE]] \
        [llength [dict get $layout labels]] $message
} -match glob -result {{GDS_END GDS_FILE GDS_START} rrsrc__inv_1.gds 6 {*rrsrc__inv_1.mag:*: pin * has no direction or use}}
