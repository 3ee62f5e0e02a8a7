# Cross-checks of characterised figures against hand sums and a second bench.
source [file join $root char characterise.tcl]

proc figures_of {corner cell} {
    set path [file join $::root build char $corner $cell.tcl]
    if {![file readable $path]} {
        error "$path is missing; run make liberty first"
    }
    source $path
    return $figures
}

proc leakage_of {figures state} {
    foreach level [dict get $figures levels] {
        if {[dict get $level state] eq $state} {
            return [dict get $level leakage]
        }
    }
    error "no state $state"
}

proc run_case {name values} {
    set work [file join $::root build test cases]
    file mkdir $work
    set deck [file join $work $name]
    set channel [open $deck w]
    puts -nonewline $channel [char::fill [read_case $name] $values]
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    return $output
}

proc models {} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# LEAKAGE AGAINST A HAND SUM
# With the output low, only the pFETs are off: inv_1 has one, nand2_1 two in
# parallel. Each is simulated alone with its extracted junction geometry, the
# output side at 0 V.
proc off_pfets {cell} {
    set path [file join $::root build extracted $cell.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set devices {}
    foreach line [split $text \n] {
        if {[lindex $line 5] ne "sky130_fd_pr__pfet_01v8_lvt"} {
            continue
        }
        set values {}
        foreach field [lrange $line 6 end] {
            lassign [split $field =] key value
            dict set values $key $value
        }
        # The output side takes the drain figures.
        if {[lindex $line 1] eq "Y"} {
            lappend devices [dict get $values w] [dict get $values l] [dict get $values ad] [dict get $values pd] [dict get $values as] [dict get $values ps]
        } else {
            lappend devices [dict get $values w] [dict get $values l] [dict get $values as] [dict get $values ps] [dict get $values ad] [dict get $values pd]
        }
    }
    return $devices
}

proc hand_sum {cell corner process} {
    set total 0.0
    foreach {w l ad pd as ps} [off_pfets $cell] {
        set output [run_case ioff_pfet.sp [list @MODELS@ [models] @PROCESS@ $process @TEMP@ 25 @VDD@ 0.30 \
            @W@ $w @L@ $l @AD@ $ad @PD@ $pd @AS@ $as @PS@ $ps]]
        set record [measure::one $output OFF "pfet off-current of $cell at $corner"]
        set total [expr {$total - [measure::number $record current "pfet off-current of $cell at $corner"]}]
    }
    return [expr {$total * 0.30 * 1e9}]
}

foreach corner {tt_025C_0v30 ss_025C_0v30} process {tt ss} {
    foreach cell {rrsrc__inv_1 rrsrc__nand2_1} state {{A 1} {A 1 B 1}} count {1 2} {
        test leakage-$cell-$corner "$cell leakage with the output low is the sum of $count pFET off-currents at $corner" -body {
            set found [leakage_of [figures_of $corner $cell] $state]
            set hand [hand_sum $cell $corner $process]
            set ratio [expr {$found / $hand}]
            expr {[llength [off_pfets $cell]] == 6 * $count && $ratio > 0.95 && $ratio < 1.05 ? "ok" : "cell $found nW, hand sum $hand nW"}
        } -result ok
    }
}

# DELAY AGAINST A SECOND BENCH
# The second bench drives a pulse in batch mode; the characteriser alters a
# PWL source in one ngspice session.
set output [run_case delay_inv.sp [list @MODELS@ [models] @NETLIST@ [file join $root build extracted rrsrc__inv_1.spice]]]
set second {}
foreach edge {fall rise} {
    if {[regexp "\n${edge}_delay\\s+=\\s+(\\S+)" $output -> value]} {
        dict set second $edge $value
    }
}

proc table_entry {figures rising} {
    foreach arc [dict get $figures arcs] {
        if {[dict get $arc out_rising] == $rising} {
            set slews [dict get $figures slews]
            set loads [dict get $figures loads]
            return [list [lindex [dict get $arc delay] [lsearch -real $slews 0.2] [lsearch -real $loads 0.006]] \
                [lindex $slews [lsearch -real $slews 0.2]] [lindex $loads [lsearch -real $loads 0.006]]]
        }
    }
    error "no arc with output rising $rising"
}

foreach edge {fall rise} rising {0 1} {
    test delay-$edge "inv_1 $edge delay at 1.8 V matches a second bench within 2%" -body {
        lassign [table_entry [figures_of tt_025C_1v80 rrsrc__inv_1] $rising] table slew load
        set bench [expr {[measure::number $second $edge "second bench of rrsrc__inv_1"] * 1e9}]
        set ratio [expr {$table / $bench}]
        expr {$slew == 0.2 && $load == 0.006 && $ratio > 0.98 && $ratio < 1.02 ? "ok" : "table $table ns at $slew ns, $load pF, bench $bench ns"}
    } -result ok
}

test delay-edges "the rise and fall delays of inv_1 differ, so a swapped edge shows" -body {
    set rise [lindex [table_entry [figures_of tt_025C_1v80 rrsrc__inv_1] 1] 0]
    set fall [lindex [table_entry [figures_of tt_025C_1v80 rrsrc__inv_1] 0] 0]
    expr {$rise / $fall > 1.5 || $fall / $rise > 1.5}
} -result 1
