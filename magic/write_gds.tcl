# Usage: magic -dnull -noconsole -rcfile MAGICRC magic/write_gds.tcl MAG_DIR GDS_DIR CELL...
set args [lrange $argv [lsearch -exact $argv [info script]]+1 end]
lassign $args magdir gdsdir
file mkdir $gdsdir
foreach cell [lrange $args 2 end] {
    set mag [file join $magdir $cell.mag]
    if {![file readable $mag]} {
        puts stderr "$mag cannot be read"
        exit 1
    }
    load [file join $magdir $cell] -silent
    select top cell
    if {[catch {gds write [file join $gdsdir $cell.gds]} message]} {
        puts stderr "$cell: $message"
        exit 1
    }
}
quit -noprompt
