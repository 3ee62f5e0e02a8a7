# Usage: magic -dnull -noconsole -rcfile MAGICRC block/counter_cmp/extract.tcl GDS OUT_DIR
set args [lrange $argv [lsearch -exact $argv [info script]]+1 end]
lassign $args gds outdir
set cell counter_cmp
set ports {clk rst_n en match VDD VSS}
foreach bus {target count} {
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend ports "$bus\[$bit\]"
    }
}
set started [::tcl::clock::milliseconds]

locking disable
drc off

proc read_routed {gds cell} {
    if {![file readable $gds]} {
        error "$gds cannot be read"
    }
    gds read [file normalize $gds]
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
}

# FLATTEN
# Coupling between wires and the cells under them is found only when both
# sit in one cell, so the routed cell is renamed and flattened into a cell
# of the block's own name.
proc flatten_routed {cell} {
    cellname rename $cell ${cell}_routed
    load ${cell}_routed
    select top cell
    expand
    flatten $cell
    load $cell
}

# EXTRACT WITH CAPACITANCE
# Capacitance and coupling only, no wire resistance: the cells switch in
# microseconds at 0.30 V, and the growth report resolves no delay from wire
# resistance there, while the resistor network would add nodes to a
# transient of thousands of microseconds.
proc extract_flat {cell outdir} {
    file mkdir $outdir
    cd $outdir
    file delete -force $cell.ext $cell.spice
    extract do local
    extract do capacitance
    extract do coupling
    extract do adjust
    extract no resistance
    extract all

    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
    if {![file exists $cell.spice]} {
        error "Magic wrote no $cell.spice"
    }
}

# PORTS OF THE TOP SUBCIRCUIT
# The bench's reader of the subcircuit header, continuation lines included.
source [file join [file dirname [file normalize [info script]]] bench.tcl]

proc check_ports {netlist ports} {
    set header [counter_bench::ports $netlist]
    set missing {}
    foreach port $ports {
        if {$port ni $header} {
            lappend missing $port
        }
    }
    if {[llength $missing]} {
        error "ports missing from the extracted subcircuit: [join $missing {, }]"
    }
    return [llength $header]
}

# Magic exits 0 after an error in its script, so every step runs under one
# catch. A rejected netlist is moved aside, so that make does not take it as built.
if {$gds eq "" || $outdir eq ""} {
    puts stderr "usage: magic ... block/counter_cmp/extract.tcl GDS OUT_DIR"
    exit 1
}
set netlist [file normalize [file join $outdir $cell.spice]]
if {[catch {
    read_routed $gds $cell
    flatten_routed $cell
    extract_flat $cell $outdir
    set count [check_ports $netlist $ports]
} message]} {
    if {[file exists $netlist]} {
        file rename -force $netlist [file rootname $netlist].rejected.spice
    }
    puts stderr "$cell: $message"
    exit 1
}
puts "$cell: $count ports, extracted in [format %.1f [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]] s"
quit -noprompt
