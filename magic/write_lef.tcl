# Usage: magic -dnull -noconsole -rcfile MAGICRC magic/write_lef.tcl MAG_DIR LEF_DIR CELL...
set args [lrange $argv [lsearch -exact $argv [info script]]+1 end]
lassign $args magdir lefdir
file mkdir $lefdir
foreach cell [lrange $args 2 end] {
    set mag [file join $magdir $cell.mag]
    if {![file readable $mag]} {
        puts stderr "$mag cannot be read"
        exit 1
    }
    load [file join $magdir $cell] -silent
    select top cell
    if {[catch {lef write [file join $lefdir $cell.lef]} message]} {
        puts stderr "$cell: $message"
        exit 1
    }
}
quit -noprompt
