# Usage: magic -dnull -noconsole -rcfile MAGICRC magic/write_views.tcl lef|gds MAG_DIR OUT_DIR CELL...
set args [lrange $argv [lsearch -exact $argv [info script]]+1 end]
lassign $args view magdir outdir
if {$view ni {lef gds}} {
    puts stderr "view must be lef or gds, not '$view'"
    exit 1
}
file mkdir $outdir
foreach cell [lrange $args 3 end] {
    set mag [file join $magdir $cell.mag]
    if {![file readable $mag]} {
        puts stderr "$mag cannot be read"
        exit 1
    }
    load [file join $magdir $cell] -silent
    select top cell
    if {[catch {$view write [file join $outdir $cell.$view]} message]} {
        puts stderr "$cell: $message"
        exit 1
    }
}
quit -noprompt
