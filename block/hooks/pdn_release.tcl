# RELEASE FOR THE SUPPLY CONNECTIONS
# global_connect skips dont_touch instances (ODB-0383), which would leave the
# supply pins of every given instance open. They are released for the power
# grid step only, and pdn_keep.tcl marks them again. The flow sources hooks
# inside a procedure, so the list is global.
set ::kept_instances {}
foreach instance [[ord::get_db_block] getInsts] {
    if {[$instance isDoNotTouch]} {
        lappend ::kept_instances $instance
        $instance setDoNotTouch 0
    }
}
if {![llength $::kept_instances]} {
    error "no dont_touch instance before the power grid"
}
