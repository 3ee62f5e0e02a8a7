source [file join $root vddmin sweep.tcl]

namespace eval vddmin_test {
    variable cases [file join $::root tests cases]
}

proc vddmin_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc vddmin_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc vddmin_test::text {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc vddmin_test::sweep {name kind} {
    return [vddmin::read_sweep [case vddmin_${name}_$kind.txt] $kind]
}

proc vddmin_test::rows {kind rows} {
    return [dict create path $kind columns [dict get $vddmin::columns $kind] rows $rows]
}

proc vddmin_test::off_rows {current} {
    return [list [list 0.25 $current] [list 0.30 $current] [list 0.35 $current]]
}

# The paper truncates its figures.
proc vddmin_test::truncated {slope} {
    return [expr {int(floor([vddmin::equation $slope]))}]
}

# EQUATION
test vddmin-equation-1 {SS of 60 mV/decade gives 101.94 mV, stated as 101 mV} -body {
    list [format %.2f [vddmin::equation 60]] [vddmin_test::truncated 60]
} -result {101.94 101}

test vddmin-equation-2 {Table 1 of the reference paper after truncation} -body {
    lmap slope {93.0 86.1 98.1 109.9} {vddmin_test::truncated $slope}
} -result {158 146 166 186}

test vddmin-equation-3 {a slope that is not a positive number fails} -body {
    list [vddmin_test::failure {vddmin::equation 0}] [vddmin_test::failure {vddmin::equation 8O}]
} -result {{subthreshold slope '0' is not a positive number} {subthreshold slope '8O' is not a positive number}}

# IDEAL EXPONENTIAL
test vddmin-ideal-1 {the slope of an ideal exponential is its own SS} -body {
    format %.3f [vddmin::slope [vddmin_test::sweep ideal idvg] 1 1]
} -result 80.000

test vddmin-ideal-2 {threshold is where Id = 100 nA x W/L} -body {
    set sweep [vddmin_test::sweep ideal idvg]
    list [format %.4f [vddmin::threshold $sweep 1 1]] [format %.4f [vddmin::threshold $sweep 0.52 0.5]]
} -result {0.4000 0.4014}

test vddmin-ideal-3 {direct solve and equation agree within 1 mV} -body {
    set equation [vddmin::equation [vddmin::slope [vddmin_test::sweep ideal idvg] 1 1]]
    set direct [vddmin::direct [vddmin_test::sweep ideal on] [vddmin_test::sweep ideal off]]
    list [expr {abs($direct - $equation) < 1.0}] [vddmin::flagged $equation $direct] [format %.1f $direct]
} -result {1 0 135.9}

test vddmin-ideal-4 {currents at 0.30 V, which lies on the grid} -body {
    lassign [vddmin::currents [vddmin_test::sweep ideal on] [vddmin_test::sweep ideal off]] on off
    list [format %.4e $on] [format %.4e $off]
} -result {5.6234e-09 1.0000e-12}

# OFF-CURRENT ABOVE THE SLOPE
# A 2 pA floor triples Ioff, so the direct solve needs 10^(V/SS) = 148 where
# the equation assumes 50.
test vddmin-floor-1 {a floor under the off-current is flagged} -body {
    set slope [vddmin::slope [vddmin_test::sweep floor idvg] 1 1]
    set equation [vddmin::equation $slope]
    set direct [vddmin::direct [vddmin_test::sweep floor on] [vddmin_test::sweep floor off]]
    list [format %.1f $slope] [format %.1f $equation] [format %.1f $direct] [vddmin::flagged $equation $direct]
} -result {80.0 135.9 173.6 1}

# FLAG LIMIT
test vddmin-flag-1 {a difference of exactly 10 mV is not flagged either way} -body {
    list [vddmin::flagged 150.0 160.0] [vddmin::flagged 160.0 150.0] [vddmin::flagged 101.94 111.94]
} -result {0 0 0}

test vddmin-flag-2 {one step past 10 mV is flagged either way} -body {
    list [vddmin::flagged 150.0 160.001] [vddmin::flagged 160.001 150.0] [vddmin::flagged 101.94 111.941]
} -result {1 1 1}

test vddmin-flag-3 {one step inside 10 mV is not flagged} -body {
    list [vddmin::flagged 150.0 159.999] [vddmin::flagged 159.999 150.0]
} -result {0 0}

# RATIO BOUNDARY
test vddmin-ratio-1 {a ratio of exactly 50 at a sweep point gives that point} -body {
    set on [vddmin_test::rows on {{0.10 10} {0.15 50} {0.20 100}}]
    set off [vddmin_test::rows off {{0.10 1} {0.15 1} {0.20 1}}]
    vddmin::direct $on $off
} -result 150.0

test vddmin-ratio-2 {a ratio of exactly 50 at the first point gives the first point} -body {
    set on [vddmin_test::rows on {{0.10 50} {0.15 60}}]
    set off [vddmin_test::rows off {{0.10 1} {0.15 1}}]
    vddmin::direct $on $off
} -result 100.0

test vddmin-ratio-3 {a ratio above 50 at the first point fails} -body {
    set on [vddmin_test::rows on {{0.10 51} {0.15 60}}]
    set off [vddmin_test::rows off {{0.10 1} {0.15 1}}]
    vddmin_test::failure {vddmin::direct $on $off}
} -result {Ion/Ioff is already 51 at the first point, 0.10 V, so the supply for 50 lies below the sweep}

test vddmin-ratio-4 {a ratio that stops just short of 50 fails} -body {
    set on [vddmin_test::rows on {{0.10 10} {0.15 49.99}}]
    set off [vddmin_test::rows off {{0.10 1} {0.15 1}}]
    vddmin_test::failure {vddmin::direct $on $off}
} -result {Ion/Ioff never reaches 50 in the sweep up to 0.15 V, the largest is 49.99}

test vddmin-ratio-5 {the crossing is interpolated with the log of the ratio linear in V} -body {
    set on [vddmin_test::rows on {{0.10 10} {0.20 100}}]
    set off [vddmin_test::rows off {{0.10 1} {0.20 1}}]
    format %.3f [vddmin::direct $on $off]
} -result 169.897

test vddmin-ratio-6 {on and off sweeps on different grids fail} -body {
    set on [vddmin_test::rows on {{0.10 10} {0.20 100}}]
    set off [vddmin_test::rows off {{0.10 1} {0.25 1}}]
    vddmin_test::failure {vddmin::direct $on $off}
} -result {on and off differ in voltage: 0.20 against 0.25 V}

test vddmin-ratio-7 {an on-current that is zero fails} -body {
    set on [vddmin_test::rows on {{0.10 0.0} {0.20 100}}]
    set off [vddmin_test::rows off {{0.10 1} {0.20 1}}]
    vddmin_test::failure {vddmin::direct $on $off}
} -result {on: current 0.0 at 0.10 V is not positive}

# CURRENTS AT THE LOW SUPPLY
test vddmin-currents-1 {currents between grid points follow the exponential} -body {
    set on [vddmin_test::rows on {{0.28 1e-9} {0.32 1e-8}}]
    set off [vddmin_test::rows off {{0.28 1e-12} {0.32 4e-12}}]
    lassign [vddmin::currents $on $off] ion ioff
    list [format %.4e $ion] [format %.4e $ioff]
} -result {3.1623e-09 2.0000e-12}

test vddmin-currents-2 {a sweep that stops short of 0.30 V fails} -body {
    set on [vddmin_test::rows on {{0.20 1e-9} {0.25 1e-8}}]
    set off [vddmin_test::rows off {{0.20 1e-12} {0.25 4e-12}}]
    vddmin_test::failure {vddmin::currents $on $off}
} -result {on: 0.30 V lies outside the sweep from 0.20 to 0.25 V}

# WORST DEVICE
test vddmin-worst-1 {the larger Vdd,min wins when it comes last} -body {
    vddmin::worst {nfet_01v8_lvt 146.2 pfet_01v8_lvt 151.8}
} -result pfet_01v8_lvt

test vddmin-worst-2 {the larger Vdd,min wins when it comes first} -body {
    vddmin::worst {pfet_01v8_lvt 151.8 nfet_01v8_lvt 146.2}
} -result pfet_01v8_lvt

test vddmin-worst-3 {the first device wins a tie} -body {
    vddmin::worst {nfet_01v8_lvt 150.0 pfet_01v8_lvt 150.0}
} -result nfet_01v8_lvt

test vddmin-worst-4 {an empty list fails} -body {
    vddmin_test::failure {vddmin::worst {}}
} -result {no device to choose from}

test vddmin-worst-5 {a garbled figure fails} -body {
    vddmin_test::failure {vddmin::worst {nfet_01v8_lvt 146.2 pfet_01v8_lvt 15l.8}}
} -result {Vdd,min '15l.8' of device 'pfet_01v8_lvt' is not a number}

# SWEEP FILES
test vddmin-file-1 {an empty sweep file fails with no figure} -body {
    vddmin_test::failure {vddmin::slope [vddmin::read_sweep [vddmin_test::case vddmin_empty.txt] idvg] 1 1}
} -result "sweep file [file join $root tests cases vddmin_empty.txt] holds no sweep points"

test vddmin-file-2 {a garbled line is named by its number} -body {
    vddmin_test::failure {vddmin::read_sweep [vddmin_test::case vddmin_garbled.txt] idvg}
} -result "[file join $root tests cases vddmin_garbled.txt]:5: cannot read '0.010 1.4e-1l', '1.4e-1l' is not a number"

test vddmin-file-3 {a missing sweep file fails} -body {
    vddmin_test::failure {vddmin::read_sweep [vddmin_test::case vddmin_nokit.txt]}
} -result "sweep file [file join $root tests cases vddmin_nokit.txt] cannot be read"

test vddmin-file-4 {a sweep of the wrong kind fails} -body {
    vddmin_test::failure {vddmin::read_sweep [vddmin_test::case vddmin_ideal_on.txt] off}
} -result "[file join $root tests cases vddmin_ideal_on.txt] has columns 'v ion', an off sweep has 'v ioff'"

test vddmin-file-5 {sweep files read back what was written} -body {
    set sweep [vddmin_test::sweep ideal idvg]
    list [llength [dict get $sweep rows]] [lindex [dict get $sweep rows] 0] [lindex [dict get $sweep rows] end]
} -result {161 {-0.1000 5.6234133e-14} {0.7000 5.6234133e-04}}

# NO SUBTHRESHOLD REGION
test vddmin-region-1 {a flat current below threshold has no subthreshold region} -body {
    set sweep [vddmin::read_sweep [vddmin_test::case vddmin_no_subthreshold.txt] idvg]
    vddmin_test::failure {vddmin::slope $sweep 1 1}
} -result "[file join $root tests cases vddmin_no_subthreshold.txt]: no subthreshold region, no two points below the threshold 0.0371 V with rising current"

test vddmin-region-2 {a sweep that starts above threshold has no subthreshold region} -body {
    set sweep [vddmin_test::rows idvg {{0.50 2e-7} {0.55 4e-7} {0.60 8e-7}}]
    vddmin_test::failure {vddmin::slope $sweep 1 1}
} -result {idvg: no subthreshold region, no two points below the threshold 0.5000 V with rising current}

test vddmin-region-3 {below the threshold current over the whole sweep every point counts} -body {
    set sweep [vddmin_test::rows idvg {{0.00 1e-12} {0.05 1e-11} {0.10 1e-10} {0.15 5e-10}}]
    list [vddmin::threshold $sweep 0.52 0.4] [format %.2f [vddmin::slope $sweep 0.52 0.4]]
} -result {{} 50.00}

test vddmin-region-4 {below the threshold current with the slope still falling at the end fails} -body {
    set sweep [vddmin_test::rows idvg {{0.00 1e-12} {0.05 5e-12} {0.10 1e-10}}]
    vddmin_test::failure {vddmin::slope $sweep 0.52 0.4}
} -result {idvg: current stays below the threshold current 130 nA (100 nA x W/L) and the slope still falls at the end of the sweep, 0.10 V}

test vddmin-region-5 {a flat sweep below the threshold current has no subthreshold region} -body {
    set sweep [vddmin_test::rows idvg {{0.00 1e-12} {0.05 1e-12} {0.10 1e-12}}]
    vddmin_test::failure {vddmin::slope $sweep 1 1}
} -result {idvg: no subthreshold region, no two points with rising current}

# NGSPICE OUTPUT

test vddmin-output-1 {a print table is read by column name} -body {
    set rows [vddmin::table [vddmin_test::text vddmin_print.txt] "tt, 25 C"]
    list [llength $rows] [dict get [lindex $rows 1] v-sweep] [dict get [lindex $rows 3] i(voff_d3)]
} -result {4 1.00000000e-02 -6.9159020e-15}

test vddmin-output-2 {an ngspice error fails the sweep} -body {
    vddmin_test::failure {vddmin::table "Error: no such vector i(von_d4)\n" "tt, 25 C"}
} -result {tt, 25 C: ngspice: Error: no such vector i(von_d4)}

test vddmin-output-3 {output with no table fails} -body {
    vddmin_test::failure {vddmin::table "ngspice 10016 -> print i(von_d1)\n" "tt, 25 C"}
} -result {tt, 25 C: ngspice printed no table}

test vddmin-output-4 {a pfet current of the nfet sign fails} -body {
    set device [lindex $vddmin::devices 2]
    vddmin_test::failure {vddmin::magnitudes {{0.005 -2.3e-15} {0.010 4.4e-15}} $device "tt, 25 C"}
} -result {tt, 25 C: current 4.4e-15 A at 0.010 V is zero or of the wrong sign}

test vddmin-output-5 {off-currents that do not move with temperature fail} -body {
    set found {}
    foreach device $vddmin::devices {
        foreach temperature $vddmin::temperatures current {1e-14 2e-13 2e-13} {
            dict set found [vddmin::label $device] $temperature off [vddmin_test::off_rows $current]
        }
    }
    vddmin_test::failure {vddmin::check_temperatures $found tt}
} -result {nfet_01v8_lvt W 0.52 L 0.4 at tt: off-current at 85 C equals that at 25 C, so the temperature did not change}

test vddmin-output-6 {off-currents that move with temperature pass} -body {
    set found {}
    foreach device $vddmin::devices {
        foreach temperature $vddmin::temperatures current {1e-14 2e-13 5e-12} {
            dict set found [vddmin::label $device] $temperature off [vddmin_test::off_rows $current]
        }
    }
    vddmin::check_temperatures $found tt
} -result {}
