set here [file dirname [file normalize [info script]]]
source [file join $here vddmin.tcl]
source [file join [file dirname $here] char provenance.tcl]

namespace eval vddmin {
    variable root [file dirname $here]
}

# FIGURES
proc vddmin::figures {folder corner device temperature} {
    set context "[label $device] at $corner, $temperature C"
    if {[catch {
        set idvg [read_sweep [sweep_file $folder $device $temperature idvg] idvg]
        set on [read_sweep [sweep_file $folder $device $temperature on] on]
        set off [read_sweep [sweep_file $folder $device $temperature off] off]
        set slope [slope $idvg [dict get $device w] [dict get $device l]]
        set threshold [threshold $idvg [dict get $device w] [dict get $device l]]
        set equation [equation $slope]
        set direct [direct $on $off]
        lassign [currents $on $off] ion ioff
    } message]} {
        error "$context: $message"
    }
    return [dict create device $device corner $corner temperature $temperature slope $slope threshold $threshold \
        equation $equation direct $direct flagged [flagged $equation $direct] \
        ion [expr {$ion * 1e9}] ioff [expr {$ioff * 1e9}]]
}

# checked figure text
proc vddmin::shown {value format {signed 0}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value] || (!$signed && $value <= 0)} {
        error "figure '$value' cannot be reported"
    }
    return [format $format $value]
}

proc vddmin::row {cells} {
    return "| [join $cells { | }] |"
}

proc vddmin::table_lines {rows} {
    set lines [list \
        [row {Device W L Corner {Temperature (C)} {SS (mV/decade)} {Vdd,min equation (mV)} {Vdd,min direct (mV)}
            {Direct minus equation (mV)} {Over 10 mV} {Ion at 0.30 V (nA)} {Ioff at 0.30 V (nA)}}] \
        [row {--- ---: ---: --- ---: ---: ---: ---: ---: --- ---: ---:}]]
    foreach found $rows {
        set device [dict get $found device]
        lappend lines [row [list [dict get $device name] [dict get $device w] [dict get $device l] \
            [dict get $found corner] [dict get $found temperature] \
            [shown [dict get $found slope] %.1f] [shown [dict get $found equation] %.1f] \
            [shown [dict get $found direct] %.1f] \
            [shown [expr {[dict get $found direct] - [dict get $found equation]}] %+.1f 1] \
            [expr {[dict get $found flagged] ? "yes" : "no"}] \
            [shown [dict get $found ion] %.4g] [shown [dict get $found ioff] %.4g]]]
    }
    return $lines
}

proc vddmin::place {found} {
    return "[label [dict get $found device]] at [dict get $found corner], [dict get $found temperature] C"
}

# worst row by one figure
proc vddmin::worst_row {rows key} {
    set pairs {}
    set index 0
    foreach found $rows {
        lappend pairs $index [dict get $found $key]
        incr index
    }
    return [lindex $rows [worst $pairs]]
}

# REPORT
proc vddmin::report_main {argv} {
    variable root
    variable devices
    variable temperatures
    variable corners
    variable ratio
    variable flag_limit
    variable low_supply
    variable idvg_drain
    if {[llength $argv] < 2} {
        error "usage: tclsh vddmin/report.tcl OUT.md FOLDER..."
    }
    set folders [lrange $argv 1 end]
    set path [lindex $argv 0]
    set out [provenance::shown_path $root $path]

    set rows {}
    foreach folder $folders {
        set corner [file tail [file normalize $folder]]
        if {$corner ni $corners} {
            error "sweep folder $folder is not named after a corner, expected one of $corners"
        }
        if {![file exists [file join $folder sweeps.txt]]} {
            error "sweep folder $folder has no sweeps.txt, so its sweeps did not finish"
        }
    }
    foreach device $devices {
        foreach folder $folders {
            set corner [file tail [file normalize $folder]]
            foreach temperature $temperatures {
                lappend rows [figures $folder $corner $device $temperature]
            }
        }
    }
    lassign [provenance::of $root] commit dirty

    # TYPICAL CORNER
    set typical {}
    foreach found $rows {
        if {[dict get $found corner] eq "tt" && [dict get $found temperature] == 25} {
            lappend typical $found
        }
    }
    if {![llength $typical]} {
        error "no sweeps at tt, 25 C, so no Vdd,min can be derived"
    }
    set derived [worst_row $typical equation]
    set derived_direct [worst_row $typical direct]
    set supply_mv [expr {1000.0 * $low_supply}]
    set worst_equation [worst_row $rows equation]
    set worst_direct [worst_row $rows direct]

    set beyond {}
    foreach found $rows {
        if {[dict get $found threshold] eq ""} {
            lappend beyond [place $found]
        }
    }
    if {[llength $beyond]} {
        set beyond_text " The current stays below it up to 0.7 V for [join $beyond {, }], so there every point counts and the smallest slope must lie inside the sweep."
    } else {
        set beyond_text ""
    }

    set flagged {}
    set higher 0
    foreach found $rows {
        if {[dict get $found flagged]} {
            lappend flagged $found
            if {[dict get $found direct] > [dict get $found equation]} {
                incr higher
            }
        }
    }

    # TEXT
    set command "tclsh vddmin/report.tcl $out [lmap folder $folders {provenance::shown_path $root $folder}]"
    set state [provenance::state $dirty]
    set lines [list \
        "<!-- Generated by vddmin/report.tcl; do not edit. -->" \
        "# Minimum supply" \
        "" \
        "We estimate the lowest supply of our cells from the subthreshold slope SS of the two devices they are built from, as the reference paper does in section 2: Vdd,min = log10(Ion/Ioff) x SS at Ion/Ioff = $ratio, which is [format %.5f [expr {log10($ratio)}]] x SS. Every figure is also solved directly from the same device's on and off sweeps, as the supply at which Ion/Ioff reaches $ratio, and the two are set side by side." \
        "" \
        "This note was written by `$command` at commit $commit, from $state. The make target vddmin first runs `tclsh vddmin/sweep.tcl CORNER build/vddmin/CORNER` for each corner and then the script." \
        "" \
        "## Method" \
        "" \
        "- Devices are swept at the sizes drawn in the cells, with the kit's combined ngspice models at process corners [join $corners {, }] and at [join $temperatures {, }] C. One ngspice process runs each corner, loads the models once and changes temperature with `option temp`. The sweep script checks that ngspice reports each temperature and that the off-currents change with it." \
        "- Every sweep uses `.option gmin=1e-15`, so that gmin current stays out of Ioff, and `abstol=1e-18`, because the default of 1 pA lets a dc sweep stop iterating early at subthreshold currents." \
        "- Source and body are at ground and the current is that of the drain terminal. Voltages and currents are magnitudes, so both devices read alike. Each instance takes the junction areas and perimeters of a contacted outer side in the extracted cells (ad, pd, as, ps of 0.1378 um2, 1.57 um, 0.1378 um2, 1.57 um for the nfet and 0.1155 um2, 1.39 um, 0.1113 um2, 1.37 um for the pfet), so the drain leakage floor is the cells' and not the models' default." \
        "- SS is the smallest dVgs / dlog10(Id) between neighbouring points of the Id-Vgs sweep at |Vds| = [format %.2f $idvg_drain] V, from -0.1 to 0.7 V on a 5 mV grid. Only points below the threshold count, which is the Vgs where Id = 100 nA x W/L.$beyond_text" \
        "- For the direct solve, Ion is taken at |Vgs| = |Vds| = V and Ioff at Vgs = 0, |Vds| = V, from 0.005 to 0.6 V on the same grid. The supply is the smallest V where Ion/Ioff reaches $ratio, with the log of the ratio interpolated linearly between points." \
        "- Ion and Ioff are given at [format %.2f $low_supply] V for the drawn W. A row is marked where the two Vdd,min figures differ by more than [format %.0f $flag_limit] mV, because the equation holds only while Ioff at Vgs = 0 lies on the subthreshold slope." \
        "" \
        "## Figures" \
        ""]
    lappend lines {*}[table_lines $rows] ""

    lappend lines "## Rows over [format %.0f $flag_limit] mV" ""
    if {![llength $flagged]} {
        lappend lines "The equation and the direct solve agree within [format %.0f $flag_limit] mV in every row."
    } else {
        set share [expr {$higher == [llength $flagged] ? "every one" : $higher}]
        lappend lines "In [llength $flagged] of [llength $rows] rows the two figures differ by more than [format %.0f $flag_limit] mV. In $share of them the direct figure is the higher one, so there Ion/Ioff grows more slowly from Vgs = 0 than the smallest slope predicts, either because Ioff lies above the subthreshold slope or because the slope is shallower over part of the range." ""
        foreach found $flagged {
            lappend lines "- [place $found]: [shown [dict get $found equation] %.1f] mV by the equation,\
                [shown [dict get $found direct] %.1f] mV direct"
        }
    }

    set derived_device [dict get $derived device]
    set margin [expr {$supply_mv - [dict get $derived equation]}]
    set margin_direct [expr {$supply_mv - [dict get $derived_direct direct]}]
    lappend lines "" \
        "## Worst device" \
        "" \
        "At tt, 25 C the worse device is [label $derived_device], with SS = [shown [dict get $derived slope] %.1f] mV/decade. The derived Vdd,min is therefore [shown [dict get $derived equation] %.1f] mV, and its margin to the low supply of [format %.2f $low_supply] V is [shown $margin %.1f] mV. By the direct solve the worse device there is [label [dict get $derived_direct device]] at [shown [dict get $derived_direct direct] %.1f] mV, a margin of [shown $margin_direct %.1f] mV." \
        "" \
        "Over every corner and temperature the worst device by the equation is [place $worst_equation], at [shown [dict get $worst_equation equation] %.1f] mV. By the direct solve it is [place $worst_direct], at [shown [dict get $worst_direct direct] %.1f] mV."

    set above {}
    foreach found $rows {
        if {[dict get $found direct] > $supply_mv || [dict get $found equation] > $supply_mv} {
            lappend above "- [place $found]: [shown [dict get $found equation] %.1f] mV by the equation,\
                [shown [dict get $found direct] %.1f] mV direct"
        }
    }
    if {[llength $above]} {
        lappend lines "" "In these rows Ion/Ioff stays below $ratio at the low supply itself:" "" {*}$above
    } else {
        lappend lines "" "Both figures stay below the low supply in every row."
    }

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vddmin::report_main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
