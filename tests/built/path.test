# The chain timed by OpenSTA with the built Liberty against ngspice on the
# extracted cells, and its first stage against two second calculations.
source [file join $root paths run.tcl]
source [file join $root char libparse.tcl]

namespace eval path_test {
    variable work [file join $::root build paths built]
    variable misses [path::read_misses [read_case path_misses.txt]]
    variable results {}
}

proc path_test::liberty {corner} {
    return [file join $::root build lib rrsrc__$corner.lib]
}

# One run per corner, kept for the tests of both edges, failure included.
proc path_test::results {corner} {
    variable results
    variable work
    if {![dict exists $results $corner]} {
        set status [catch {path::run $corner [liberty $corner] [file join $work $corner]} found]
        dict set results $corner [list $status $found]
    }
    lassign [dict get $results $corner] status found
    if {$status} {
        error $found
    }
    return $found
}

# LOAD OF STAGE 1
# The Liberty capacitance of every input on the first stage's output.
proc path_test::first_load {library in_rising} {
    set kind [expr {[path::out_rising 1 $in_rising] ? "rise_capacitance" : "fall_capacitance"}]
    set pins [list [lindex $path::stages 1]]
    foreach spare $path::spares {
        if {[dict get $spare stage] == 1} {
            lappend pins $spare
        }
    }
    set total 0.0
    foreach pin $pins {
        set group [libparse::pin [libparse::cell $library [dict get $pin cell]] [dict get $pin pin]]
        set total [expr {$total + [libparse::attribute $group $kind]}]
    }
    return $total
}

# Bilinear within the grid, as the table is read at a point inside it.
proc path_test::bilinear {table slew load} {
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set row -1
    for {set index 0} {$index < [llength $slews] - 1} {incr index} {
        if {$slew >= [lindex $slews $index] && $slew <= [lindex $slews $index+1]} {
            set row $index
            break
        }
    }
    set column -1
    for {set index 0} {$index < [llength $loads] - 1} {incr index} {
        if {$load >= [lindex $loads $index] && $load <= [lindex $loads $index+1]} {
            set column $index
            break
        }
    }
    if {$row < 0 || $column < 0} {
        error "slew $slew ns and load $load pF lie outside the table"
    }
    set values [dict get $table values]
    set x0 [lindex $slews $row]
    set x1 [lindex $slews $row+1]
    set y0 [lindex $loads $column]
    set y1 [lindex $loads $column+1]
    set u [expr {double($slew - $x0) / ($x1 - $x0)}]
    set v [expr {double($load - $y0) / ($y1 - $y0)}]
    set a [lindex $values $row $column]
    set b [lindex $values $row $column+1]
    set c [lindex $values $row+1 $column]
    set d [lindex $values $row+1 $column+1]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

proc path_test::first_by_hand {corner in_rising} {
    set library [libparse::load [liberty $corner]]
    set stage [lindex $path::stages 0]
    set output [libparse::pin [libparse::cell $library [dict get $stage cell]] [path::output [dict get $stage cell]]]
    set kind [expr {[path::out_rising 1 $in_rising] ? "cell_rise" : "cell_fall"}]
    foreach {related timing} [libparse::timings $output] {
        if {$related eq [dict get $stage pin]} {
            return [bilinear [libparse::table $timing $kind] [path::setting $corner slew] [first_load $library $in_rising]]
        }
    }
    error "[dict get $stage cell] has no timing from [dict get $stage pin]"
}

# The characteriser's own point run of the first cell, with the Liberty
# load of its fan-out as a capacitor; delays in ns by input edge.
proc path_test::first_alone {corner_name} {
    variable work
    set stage [lindex $path::stages 0]
    set name [dict get $stage cell]
    set cell [dict merge [cells::get $name] [list name $name]]
    set corner [corners::get [file join $::root signoff rrsrc.limits.toml] $corner_name]
    set netlist [file join $::root build extracted $name.spice]
    set folder [file join $work single_$corner_name]
    set deck [file join $folder deck.sp]
    path::write $deck [char::deck $cell $corner $netlist]
    set library [libparse::load [liberty $corner_name]]
    set session [spice::start $deck [file join $folder ngspice.log]]
    set status [catch {
        set found {}
        foreach arc [logic::arcs $cell] {
            if {[dict get $arc pin] ne [dict get $stage pin]} {
                continue
            }
            foreach rising {1 0} {
                set point [char::point $session $cell $corner $arc [dict get $stage sides] $rising \
                    [path::setting $corner_name slew] [first_load $library $rising]]
                dict set found [path::edge_word $rising] [expr {[dict get $point delay] * 1e9}]
            }
        }
    } message options]
    spice::stop $session
    if {$status} {
        return -options $options $message
    }
    if {[dict size $found] != 2} {
        error "$name has no arc from [dict get $stage pin]"
    }
    return $found
}

# PATHS
foreach corner {tt_025C_0v30 ss_025C_0v30} {
    foreach edge {rise fall} {
        test path-$corner-$edge "OpenSTA times the chain within 5% and each stage within 10% of ngspice at $corner, input $edge" -body {
            set comparison [dict get [path_test::results $corner] $edge comparison]
            puts [path::table $corner $edge $comparison]
            set verdict [path::judge $comparison $corner $edge $path_test::misses]
            foreach note [dict get $verdict notes] {
                puts $note
            }
            expr {[dict get $verdict passed] ? "ok" : [join [dict get $verdict failures] \n]}
        } -result ok
    }
}

# FIRST STAGE
# OpenSTA reads the same table, so it must agree to rounding. Rise and fall
# of inv_1 differ by 2.5 times at tt and 1.2 times at ss, so an edge read
# from the wrong table shows.
foreach corner {tt_025C_0v30 ss_025C_0v30} {
    foreach edge {rise fall} rising {1 0} {
        test path-hand-$corner-$edge "OpenSTA's first stage is the Liberty table read by hand within 0.1% at $corner, input $edge" -body {
            set arrivals [dict get [path_test::results $corner] $edge timing arrivals]
            set timed [expr {[lindex $arrivals 1] - [lindex $arrivals 0]}]
            set hand [path_test::first_by_hand $corner $rising]
            expr {abs($timed / $hand - 1.0) <= 0.001 ? "ok" : "OpenSTA $timed ns, by hand $hand ns"}
        } -result ok
    }
}

# The chain loads the first stage with real inputs and the single run with
# their Liberty capacitance, which put the chain 2.6 to 5.4% faster; a
# swapped edge is 16% off or more.
foreach corner {tt_025C_0v30 ss_025C_0v30} {
    set path_test::alone {}
    foreach edge {rise fall} {
        test path-alone-$corner-$edge "ngspice's first stage in the chain is within 10% of the characteriser's single-cell run at $corner, input $edge" -body {
            if {![dict size $path_test::alone]} {
                set path_test::alone [path_test::first_alone $corner]
            }
            set simulated [dict get [path_test::results $corner] $edge simulated]
            set chain [expr {[lindex $simulated 1] - [lindex $simulated 0]}]
            set single [dict get $path_test::alone $edge]
            expr {abs($chain / $single - 1.0) <= 0.10 ? "ok" : "chain $chain ns, single cell $single ns"}
        } -result ok
    }
}
