# Usage: magic -dnull -noconsole -rcfile MAGICRC magic/write_views.tcl MAG_DIR LEF_DIR GDS_DIR CELL...
set args [lrange $argv [lsearch -exact $argv [info script]]+1 end]
lassign $args magdir lefdir gdsdir

# Another Magic process may hold a cell's lock (signoff extract, say). A cell
# opened read-only is not the edit root, and then lef write leaves out the
# LEF header, so locking is off here; this script only reads the cells.
locking disable

file mkdir $lefdir $gdsdir
foreach cell [lrange $args 3 end] {
    set mag [file join $magdir $cell.mag]
    if {![file readable $mag]} {
        puts stderr "$mag cannot be read"
        exit 1
    }
    load [file join $magdir $cell] -silent
    select top cell
    set lef [file join $lefdir $cell.lef]
    if {[catch {lef write $lef} message] || [catch {gds write [file join $gdsdir $cell.gds]} message]} {
        puts stderr "$cell: $message"
        exit 1
    }
    set channel [open $lef]
    set first [gets $channel]
    close $channel
    if {![string match "VERSION *" $first]} {
        puts stderr "$cell: $lef has no LEF header"
        exit 1
    }
}
quit -noprompt
