namespace eval extract {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ONE CELL APART FROM THE LIBRARY
# signoff extract writes into build/extracted of the folder it runs in, so
# the cell is extracted in a root of its own beside the project's. Returns
# the netlist; signoff's output goes to extract.log in that folder.
proc extract::alone {cell library layouts schematics folder parasitics} {
    variable root
    set folder [file normalize $folder]
    file mkdir [file join $folder signoff]
    file copy -force [file join $root signoff $library.limits.toml] [file join $folder signoff]
    set netlist [file join $folder build extracted $cell.spice]
    file delete -force $netlist
    set channel [open [file join $folder extract.toml] w]
    puts $channel [join [list \
        "include = \"signoff/$library.limits.toml\"" {[library]} "cells = \[\"$cell\"\]" \
        "layout = \"[file normalize $layouts]/{cell}.mag\"" \
        "schematic = \"[file normalize $schematics]/{cell}.cdl\"" "tap = \"${library}__tap_1\"" \
        "parasitics = \"$parasitics\""] \n]
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec signoff extract extract.toml $cell >[file join $folder extract.log] 2>@1}]
    cd $here
    if {$status || ![file exists $netlist]} {
        error "signoff extract of $cell failed (see [file join $folder extract.log])"
    }
    return $netlist
}
