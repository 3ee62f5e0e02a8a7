# Usage: magic -dnull -noconsole -rcfile MAGICRC tests/cases/retarget_from_gds.tcl GDS CELL OUT_DIR
# Reads a cell from GDS as a read-only view and saves it, as Magic writes a
# layout that came from elsewhere.
set args [lrange $argv [lsearch -exact $argv [info script]]+1 end]
lassign $args gds cell outdir
file mkdir $outdir
cd $outdir
gds readonly true
gds read [file normalize $gds]
load $cell
save $cell
quit -noprompt
