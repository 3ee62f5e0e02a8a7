# Holds a cell open, with Magic's file lock, for a few seconds.
set args [lrange $argv [lsearch -exact $argv [info script]]+1 end]
load [lindex $args 0] -silent
after 8000
quit -noprompt
