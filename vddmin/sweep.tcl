set here [file dirname [file normalize [info script]]]
source [file join $here vddmin.tcl]
source [file join [file dirname $here] char characterise.tcl]

namespace eval vddmin {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable step 0.005
    variable ranges {
        idvg   {-0.1 0.7}
        supply {0.005 0.6}
    }
    variable notes {
        idvg "Id against |Vgs| at |Vds| = 0.30 V"
        on   "Id at |Vgs| = |Vds| = V"
        off  "Id at Vgs = 0 against |Vds| = V"
    }
}

proc vddmin::tag {index} {
    return d[expr {$index + 1}]
}

proc vddmin::junction {device} {
    set fields {}
    dict for {key value} [dict get $device junction] {
        lappend fields $key=$value
    }
    return [join $fields]
}

proc vddmin::deck {corner} {
    variable root
    variable devices
    variable idvg_drain
    set fragment [char::read_file [file join $root vddmin templates device.sp]]
    set blocks {}
    foreach device $devices {
        set negative [expr {[dict get $device polarity] eq "p"}]
        lappend blocks [char::fill $fragment [list @LABEL@ [label $device] @TAG@ [tag [llength $blocks]] \
            @MODEL@ [dict get $device name] @W@ [dict get $device w] @L@ [dict get $device l] \
            @JUNCTION@ [junction $device] \
            @SWEEP@ [expr {$negative ? "sweep_negative" : "sweep"}] \
            @DRAIN@ [expr {$negative ? "drain_negative" : "drain"}]]]
    }
    return [char::fill [char::read_file [file join $root vddmin templates deck.sp]] [list \
        @CORNER@ $corner @DRAIN@ $idvg_drain @DEVICES@ [join $blocks \n] \
        @MODELS@ [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]]
}

# NGSPICE OUTPUT
# print table as row dicts
proc vddmin::table {text context} {
    foreach line [split $text \n] {
        if {[regexp {^\s*[Ee]rror\M} $line]} {
            error "$context: ngspice: [string trim $line]"
        }
    }
    set names {}
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "Index"} {
            set names [string tolower $fields]
            continue
        }
        if {![llength $names] || ![string is digit -strict [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$context: cannot read ngspice row '$line'"
        }
        set row {}
        foreach name $names field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$context: ngspice printed no table"
    }
    return $rows
}

proc vddmin::grid {range} {
    variable step
    lassign $range from to
    set points {}
    for {set index [expr {round($from / $step)}]} {$index <= round($to / $step)} {incr index} {
        lappend points [expr {$index * $step}]
    }
    return $points
}

# one dc sweep, signed currents
proc vddmin::run_dc {session temperature range vectors context} {
    variable step
    set points [grid $range]
    lassign $range from to
    set output [spice::command $session "option temp=$temperature\ndc vsweep $from $to $step"]
    if {![regexp {Doing analysis at TEMP = ([-0-9.eE+]+)} $output -> reported]} {
        error "$context: ngspice reported no analysis: [string range $output end-300 end]"
    }
    if {abs($reported - $temperature) > 1e-6} {
        error "$context: ngspice ran at $reported C, not $temperature C"
    }
    set rows [table [spice::command $session "print [join $vectors]\ndestroy all"] $context]
    if {[llength $rows] != [llength $points]} {
        error "$context: ngspice printed [llength $rows] points, the sweep has [llength $points]"
    }
    set found {}
    foreach vector $vectors {
        dict set found $vector {}
    }
    foreach row $rows point $points {
        set voltage [measure::number $row v-sweep $context]
        if {abs($voltage - $point) > 1e-9} {
            error "$context: sweep point $voltage V is off the grid, expected $point V"
        }
        foreach vector $vectors {
            set current [measure::number $row $vector "$context at $point V"]
            dict lappend found $vector [list $point $current]
        }
    }
    return $found
}

# A current of the wrong sign means a wrong bench.
proc vddmin::magnitudes {rows device context} {
    set sign [expr {[dict get $device polarity] eq "n" ? 1 : -1}]
    set found {}
    foreach row $rows {
        lassign $row voltage current
        if {$sign * $current <= 0} {
            error "$context: current $current A at $voltage V is zero or of the wrong sign"
        }
        lappend found [list $voltage [expr {abs($current)}]]
    }
    return $found
}

# TEMPERATURE CHECK
# Off-currents at the low supply must move with temperature, which shows
# that option temp reached the models inside the session.
proc vddmin::check_temperatures {found corner} {
    variable devices
    variable temperatures
    variable low_supply
    foreach device $devices {
        set seen {}
        foreach temperature $temperatures {
            set rows [dict get $found [label $device] $temperature off]
            set sweep [dict create path "off sweep" columns {v ioff} rows $rows]
            set current [expr {10 ** [log_at $sweep $low_supply]}]
            foreach {other earlier} $seen {
                if {abs($current - $earlier) <= 0.01 * $earlier} {
                    error "[label $device] at $corner: off-current at $temperature C equals that at $other C,\
                        so the temperature did not change"
                }
            }
            lappend seen $temperature $current
        }
    }
}

# CORNER
proc vddmin::sweep_corner {corner folder} {
    variable devices
    variable temperatures
    variable ranges
    variable notes
    variable corners
    if {$corner ni $corners} {
        error "no corner named '$corner', expected one of $corners"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file mkdir $folder
    foreach stale [glob -nocomplain -directory $folder *.txt] {
        file delete $stale
    }
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts $channel [deck $corner]
    close $channel

    set session [spice::start $deck [file join $folder ngspice.log]]
    set status [catch {
        spice::command $session "set nobreak\nset width=400\nset numdgt=8"
        set idvg {}
        set supply {}
        foreach device $devices {
            set tag [tag [lsearch -exact $devices $device]]
            lappend idvg i(vidvg_$tag)
            lappend supply i(von_$tag) i(voff_$tag)
        }
        set found {}
        foreach temperature $temperatures {
            set context "$corner, $temperature C"
            set results [run_dc $session $temperature [dict get $ranges idvg] $idvg "$context, idvg sweep"]
            set results [dict merge $results \
                [run_dc $session $temperature [dict get $ranges supply] $supply "$context, on and off sweeps"]]
            foreach device $devices {
                set tag [tag [lsearch -exact $devices $device]]
                foreach kind {idvg on off} {
                    dict set found [label $device] $temperature $kind \
                        [magnitudes [dict get $results i(v${kind}_$tag)] $device "[label $device] at $context, $kind sweep"]
                }
            }
        }
    } message options]
    spice::stop $session
    if {$status} {
        return -options $options $message
    }
    check_temperatures $found $corner

    set written {}
    foreach device $devices {
        foreach temperature $temperatures {
            foreach kind {idvg on off} {
                set path [sweep_file $folder $device $temperature $kind]
                set note "[label $device] at $corner, $temperature C: [dict get $notes $kind]"
                write_sweep $path $note $kind [dict get $found [label $device] $temperature $kind]
                lappend written [file tail $path]
            }
        }
    }
    set channel [open [file join $folder sweeps.txt] w]
    puts $channel [join $written \n]
    close $channel
}

proc vddmin::sweep_main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh vddmin/sweep.tcl CORNER FOLDER"
    }
    set started [clock milliseconds]
    vddmin::sweep_corner {*}$argv
    puts "[lindex $argv 0]: [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vddmin::sweep_main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
