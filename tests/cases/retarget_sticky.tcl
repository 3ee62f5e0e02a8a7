# The library's nand2_1 with every label made sticky before the save, as
# Magic writes a cell whose labels keep their layer.
rename paint::finish paint::finish_plain
proc paint::finish {args} {
    select top cell
    box values {*}[lrange [box values] 0 3]
    select area labels
    setlabel sticky true
    select clear
    paint::finish_plain {*}$args
}
source [file join $limits::here .. cells rrsrc nand2_1.tcl]
