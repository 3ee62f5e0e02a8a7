namespace eval liberty_test {
    variable cases [file join $::root tests cases]
    variable work [file join $::root build test liberty]
    variable results {liberty_rrsrc__conb_1.tcl liberty_rrsrc__buf_2.tcl}
}

proc liberty_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc liberty_test::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A LEF folder of the case cells, the committed tap and the fill LEF named
# by its case (none for no fill), and the Liberty written from it.
proc liberty_test::generate {folder fill} {
    variable cases
    variable work
    variable results
    set out [file join $work $folder]
    file delete -force $out
    file mkdir [file join $out lef]
    file copy [file join $cases liberty_conb_1.lef] [file join $out lef rrsrc__conb_1.lef]
    file copy [file join $cases liberty_buf_2.lef] [file join $out lef rrsrc__buf_2.lef]
    file copy [file join $::root lef rrsrc rrsrc__tap_1.lef] [file join $out lef]
    if {$fill ne "none"} {
        file copy [file join $cases liberty_fill_1_$fill.lef] [file join $out lef rrsrc__fill_1.lef]
    }
    set lib [file join $out rrsrc__tt_025C_0v30.lib]
    if {[catch {exec [info nameofexecutable] [file join $::root char liberty.tcl] tt_025C_0v30 $lib [file join $out lef] \
            {*}[lmap name $results {file join $cases $name}] 2>@1} message]} {
        error [lindex [split $message \n] 0]
    }
    return $lib
}

# Lines of one cell group, which the writer closes at four spaces.
proc liberty_test::cell_lines {path cell} {
    set lines [split [read_text $path] \n]
    set first [lsearch -exact $lines "    cell ($cell) \{"]
    if {$first < 0} {
        return {}
    }
    set last [lsearch -exact -start $first $lines "    \}"]
    return [lrange $lines $first $last]
}

proc liberty_test::pg_names {lines} {
    set found {}
    foreach line $lines {
        if {[regexp {^\s*pg_pin \((\w+)\)} $line -> name]} {
            lappend found $name
        }
    }
    return $found
}

# TIE CELL
test liberty-tie-1 {a tie cell has constant functions and leakage, and no timing, power or input pin} -body {
    set lines [liberty_test::cell_lines [liberty_test::generate tie four] rrsrc__conb_1]
    set text [join $lines \n]
    list [lsearch -all -inline -regexp $lines {function|direction|leakage_power \(\)}] \
        [regexp -all {timing|internal_power|\mcapacitance|rise_capacitance|when} $text]
} -result {{{        leakage_power () { value : 1.30104e-09; }} {            direction : output;} {            function : "1";} {            direction : output;} {            function : "0";}} 0}

# PASSIVE CELLS
test liberty-passive-1 {fill and tap take exactly the supply pins of their LEF} -body {
    set four [liberty_test::generate four four]
    set two [liberty_test::generate two two]
    list [liberty_test::pg_names [liberty_test::cell_lines $four rrsrc__fill_1]] \
        [liberty_test::pg_names [liberty_test::cell_lines $two rrsrc__fill_1]] \
        [liberty_test::pg_names [liberty_test::cell_lines $four rrsrc__tap_1]] \
        [lsearch -inline -glob [liberty_test::cell_lines $four rrsrc__fill_1] "*area*"]
} -result {{VGND VNB VPB VPWR} {VGND VPWR} {VGND VPWR} {        area : 1.2512;}}

test liberty-passive-2 {a library without a fill LEF fails} -body {
    liberty_test::failure {liberty_test::generate none none}
} -match glob -result {rrsrc__fill_1: LEF */rrsrc__fill_1.lef cannot be read for the area}

test liberty-passive-3 {a passive LEF with a signal pin fails} -body {
    liberty_test::failure {liberty_test::generate signal signal}
} -result {rrsrc__fill_1: LEF pin A (USE 'SIGNAL') is not a supply, and a cell with no logic has only supplies}

test liberty-passive-4 {a garbled passive LEF with no pin fails} -body {
    liberty_test::failure {liberty_test::generate garbled garbled}
} -match glob -result {rrsrc__fill_1: */build/test/liberty/garbled/lef/rrsrc__fill_1.lef has no PIN of MACRO rrsrc__fill_1}

# READERS
test liberty-read-1 {OpenSTA reads the generated library with no warning} -body {
    if {[auto_execok sta] eq ""} {
        error "sta is not installed"
    }
    set lib [liberty_test::generate read four]
    set script [file join [file dirname $lib] read.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $lib"
    puts $channel {puts "cells [llength [get_lib_cells */*]]"}
    close $channel
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -nocase {warning|error} $output] [string trim $output]
} -result {0 {cells 4}}

test liberty-read-2 {Yosys reads the generated library with no warning} -body {
    if {[auto_execok yosys] eq ""} {
        error "yosys is not installed"
    }
    set lib [liberty_test::generate read four]
    set output [exec yosys -p "read_liberty -lib $lib" 2>@1]
    list [regexp -nocase {warning|error} $output] [regexp -inline {Imported \d+ cell types} $output]
} -result {0 {{Imported 4 cell types}}}
