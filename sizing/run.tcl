source [file join [file dirname [file normalize [info script]]] .. vddmin supply.tcl]
source [file join $supply::root vddmin mc.tcl]
foreach file {bench rows grid} {
    source [file join $supply::root sizing $file.tcl]
}

interp alias {} sizing::write {} char::write_file

# RESIZE
# alterparam takes effect at the next reload, which mc::draw makes; the seed
# matters only in the *_mm sections. ngspice knows the parameters in lower case.
proc sizing::resize {session pmos_l nmos_l {switches {}}} {
    variable seed
    set lines [list "alterparam pmos_l=$pmos_l" "alterparam nmos_l=$nmos_l"]
    foreach {name value} $switches {
        lappend lines "alterparam $name=$value"
    }
    alter $session $lines
    mc::draw $session $seed
    check_sizes $session $pmos_l $nmos_l
}

proc sizing::check_sizes {session pmos_l nmos_l} {
    set context "sizes pMOS L $pmos_l, nMOS L $nmos_l"
    set text [spice::command $session {echo SIZES pmos_l=$&@rsizing_pmos_l[resistance] nmos_l=$&@rsizing_nmos_l[resistance]}]
    set record [measure::one $text SIZES $context]
    foreach {key wanted} [list pmos_l $pmos_l nmos_l $nmos_l] {
        set applied [measure::number $record $key $context]
        if {abs($applied - $wanted) > 1e-9} {
            error "$context: the circuit reads $key = $applied after the change"
        }
    }
}

# NOMINAL CORNERS
proc sizing::delay {session cell corner} {
    variable slew
    variable load
    set first [lindex [dict get $cell inputs] 0]
    set found {}
    foreach arc [logic::arcs $cell] {
        if {[dict get $arc pin] ne $first} {
            continue
        }
        foreach rising {1 0} {
            foreach side [dict get $arc sides] {
                set point [char::point $session $cell $corner $arc $side $rising $slew $load]
                set edge [char::edge_words [dict get $point out_rising]]
                set delay [expr {[dict get $point delay] * 1e9}]
                if {![dict exists $found $edge] || $delay > [dict get $found $edge]} {
                    dict set found $edge $delay
                }
            }
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $found $edge]} {
            error "[dict get $cell name]: no $edge delay from $first to Y"
        }
    }
    return $found
}

proc sizing::corner {column process netlist work} {
    variable supply
    variable temp
    set cell [dict merge [cells::get [dict get $column cell]] [list name [dict get $column cell]]]
    set corner [dict create name [format %s_%03dC $process $temp] process $process temp $temp vdd $supply::highest]
    set deck [file join $work $process.sp]
    write $deck [char::deck $cell $corner $netlist]
    if {$process eq "tt"} {
        set low [corners::get [file join $supply::root signoff rrsrc.limits.toml] tt_025C_0v30]
        foreach {key value} [list process tt temp $temp vdd $supply] {
            if {[dict get $low $key] != $value} {
                error "tt_025C_0v30 of the limits has $key [dict get $low $key], the study asks for $value"
            }
        }
    }

    set started [clock milliseconds]
    set session [spice::start $deck [file join $work $process.log]]
    set status [catch {
        set found {}
        foreach pmos_l [dict get $column pmos] {
            resize $session $pmos_l [dict get $column nmos_l]
            # lowest supply
            set ::supply::failures {}
            set search [supply::search [list supply::check $session $cell $corner] \
                $supply::lowest $supply::highest $supply::step $supply::confirm]
            set figures [dict create search $search]
            # leakage and delay at 0.30 V
            if {$process eq "tt"} {
                lassign [supply::functions $session $cell $low $supply] works faults
                lassign [char::levels $session $cell $low] levels
                set leakage {}
                foreach entry $levels {
                    lappend leakage [dict get $entry leakage]
                }
                dict set figures functional $works
                dict set figures faults $faults
                dict set figures leakage [expr {[tcl::mathop::+ {*}$leakage] / [llength $leakage]}]
                if {$works} {
                    dict set figures delay [delay $session $cell $low]
                }
            }
            dict set found $pmos_l $figures
        }
    } message options]
    spice::stop $session
    if {$status} {
        return -options $options $message
    }
    puts "[name $column] at $process: [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return $found
}

# MISMATCH SAMPLES
proc sizing::mismatch {column process netlist bench work} {
    variable samples
    variable seed
    variable rule
    set deck [file join $work ${process}_mm.sp]
    write $deck [bench_deck [dict get $column cell] ${process}_mm $netlist $bench]

    set started [clock milliseconds]
    set session [spice::start $deck [file join $work ${process}_mm.log]]
    set status [catch {
        set found {}
        foreach pmos_l [dict get $column pmos] {
            set nmos_l [dict get $column nmos_l]
            set context "[name $column], pMOS L $pmos_l at ${process}_mm"
            # The next draw takes the lengths.
            alter $session [list "alterparam pmos_l=$pmos_l" "alterparam nmos_l=$nmos_l"]
            lassign [mc::ratio_samples $session $bench $context $samples $seed \
                [list sizing::check_sizes $session $pmos_l $nmos_l]] nominal drawn
            dict set found $pmos_l [dict create nominal [lowest $nominal] {*}[spread $drawn $rule]]
        }
    } message options]
    spice::stop $session
    if {$status} {
        return -options $options $message
    }
    puts "[name $column] at ${process}_mm: [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return $found
}

# COLUMN
proc sizing::run {bench_path result} {
    variable samples
    variable seed
    variable rule
    variable supply
    set column [column_of $result]
    set cell [dict get $column cell]
    set nmos_l [dict get $column nmos_l]
    set fingers [dict get $column fingers]
    set bench [bench $bench_path $cell]
    set work "[file rootname $result].work"
    file mkdir $work
    set netlist [file join $work netlist.spice]
    write $netlist [netlist $cell $fingers [lindex [dict get $column pmos] 0] $nmos_l]

    # process corners
    set corners {}
    foreach process $supply::processes {
        dict set corners $process [corner $column $process $netlist $work]
    }
    # ratio bench
    set bench_figures {}
    foreach process {tt ss} {
        dict set bench_figures $process [mismatch $column $process $netlist $bench $work]
    }

    # one candidate per pMOS length
    set candidates {}
    foreach pmos_l [dict get $column pmos] {
        set searches {}
        foreach process $supply::processes {
            dict set searches $process [dict get $corners $process $pmos_l search]
        }
        set low [dict get $corners tt $pmos_l]
        set candidate [dict create cell $cell pmos_l $pmos_l nmos_l $nmos_l fingers $fingers \
            {*}[width $cell $pmos_l $nmos_l $fingers] \
            rows [dict create n [row $cell n $fingers] p [row $cell p 1]] \
            supply [dict merge $searches [list all [supply::worst $searches]]] \
            functional [dict get $low functional] faults [dict get $low faults] \
            leakage [dict get $low leakage]]
        if {[dict exists $low delay]} {
            dict set candidate delay [dict get $low delay]
        }
        foreach process {tt ss} {
            set figures [dict get $bench_figures $process $pmos_l]
            dict set candidate ratios $process [dict get $figures nominal]
            dict set candidate mc $process [dict remove $figures nominal]
        }
        lappend candidates $candidate
    }

    lassign [provenance::of $supply::root] commit dirty
    set figures [dict create column [name $column] samples $samples seed $seed rule $rule \
        supply $supply temp $sizing::temp coefficients [mc::coefficients] \
        commit $commit dirty $dirty candidates $candidates]
    set channel [open $result w]
    puts $channel "# Written by sizing/study.tcl."
    puts $channel [list set figures $figures]
    close $channel
}
