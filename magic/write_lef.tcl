# Usage: magic -dnull -noconsole -rcfile MAGICRC magic/write_lef.tcl MAG_DIR LEF_DIR CELL...
set args [lrange $argv [lsearch -exact $argv [info script]]+1 end]
lassign $args magdir lefdir
file mkdir $lefdir
foreach cell [lrange $args 2 end] {
    load [file join $magdir $cell] -silent
    select top cell
    lef write [file join $lefdir $cell.lef]
}
quit -noprompt
