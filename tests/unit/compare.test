source [file join $root char compare.tcl]

namespace eval compare_test {
    variable cases [file join $::root tests cases]
}

proc compare_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc compare_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc compare_test::table {library type} {
    set cell [libparse::cell $library rrsrc__inv_1]
    set timing [lindex [libparse::groups [libparse::pin $cell Y] timing] 0]
    return [libparse::table $timing $type]
}

# LOOKUP
# Hand figures: slew 2 lies halfway from 1 to 3 and load 12.5 a quarter of
# the way from 10 to 20, so the entries 2 (1, 10), 4 (1, 20), 6 (3, 10) and
# 12 (3, 20) weigh 3/8, 1/8, 3/8 and 1/8, which gives 5.
test compare-lookup-1 {bilinear interpolation between grid values} -body {
    set library [compare::load_liberty [compare_test::case compare_small.lib]]
    format %.6f [compare::lookup [compare_test::table $library cell_rise] 2 12.5]
} -result 5.000000

test compare-lookup-2 {on a grid slew the lookup is linear in load} -body {
    set library [compare::load_liberty [compare_test::case compare_small.lib]]
    format %.6f [compare::lookup [compare_test::table $library cell_rise] 3 30]
} -result 16.000000

test compare-lookup-3 {a grid point gives the table entry itself} -body {
    set library [compare::load_liberty [compare_test::case compare_small.lib]]
    set table [compare_test::table $library cell_rise]
    list [compare::lookup $table 5 10] [compare::on_grid $table 5 10] [compare::on_grid $table 1.5 10]
} -result {0.0123456 1 0}

test compare-lookup-4 {a point outside the grid fails} -body {
    set library [compare::load_liberty [compare_test::case compare_small.lib]]
    compare_test::failure {compare::lookup [compare_test::table $library cell_rise] 6 10}
} -result {slew 6 lies outside the grid 1 to 5}

test compare-lookup-5 {a table with a short row fails} -body {
    compare_test::failure {compare::lookup {index_1 {1 2} index_2 {1 2} values {{1 2} {3}}} 1 1}
} -result {a row of 1 values for 2 values of index_2}

# LIBERTY
test compare-liberty-1 {figures of a Liberty cell at a grid point} -body {
    set library [compare::load_liberty [compare_test::case compare_small.lib]]
    set found [compare::liberty_figures $library compare_small.lib rrsrc__inv_1 3 20]
    list [dict get $found rise] [dict get $found fall] [format %.4f [dict get $found energy]] \
        [dict get $found leakage] [dict get $found grid]
} -result {12 5 0.2000 0.25 1}

test compare-liberty-2 {a missing table fails with its name} -body {
    set library [compare::load_liberty [compare_test::case compare_no_fall.lib]]
    compare_test::failure {compare::liberty_figures $library compare_no_fall.lib rrsrc__inv_1 3 20}
} -result {compare_no_fall.lib, cell rrsrc__inv_1, arc A to Y has no cell_fall table}

test compare-liberty-3 {a missing Liberty file fails with its name} -body {
    compare_test::failure {compare::load_liberty [compare_test::case compare_nokit.lib]}
} -match glob -result {Liberty file *compare_nokit.lib cannot be read}

test compare-liberty-4 {two timing groups for one pin fail rather than one being picked} -body {
    set library [compare::load_liberty [compare_test::case compare_twice.lib]]
    compare_test::failure {compare::liberty_figures $library compare_twice.lib rrsrc__inv_1 3 20}
} -result {compare_twice.lib, cell rrsrc__inv_1, arc A to Y, timing: 2 groups related to pin A, expected one}

test compare-liberty-5 {a Liberty file in other units fails} -body {
    compare_test::failure {compare::load_liberty [compare_test::case compare_ps.lib]}
} -match glob -result {Liberty file *compare_ps.lib has time_unit '1ps', expected '1ns'}

test compare-liberty-6 {a missing cell fails with its name} -body {
    set library [compare::load_liberty [compare_test::case compare_small.lib]]
    compare_test::failure {compare::liberty_figures $library compare_small.lib nokit__inv_1 3 20}
} -result {compare_small.lib: library compare_small has no cell nokit__inv_1}

test compare-liberty-7 {a Liberty file with other slew thresholds fails} -body {
    set library [libparse::parse {library (compare_inline) {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
}}]
    compare_test::failure {compare::check_library $library compare_inline}
} -result {compare_inline has slew_lower_threshold_pct_rise '10', expected 20}

# CHARACTERISER RESULTS
test compare-result-1 {figures of a result at a grid point} -body {
    set found [compare::result_figures [compare_test::case compare_on.tcl] sky130_fd_sc_hd__inv_1 tt_025C_0v30 1500 0.006]
    list [dict get $found rise] [dict get $found fall] [format %.4f [dict get $found energy]] \
        [format %.4f [dict get $found leakage]] [dict get $found grid]
} -result {610.25 520.5 0.0020 0.4000 1}

test compare-result-2 {a missing result file fails with its name} -body {
    compare_test::failure {compare::result_figures [compare_test::case compare_nokit.tcl] sky130_fd_sc_hd__inv_1 tt_025C_0v30 1500 0.006}
} -match glob -result {characteriser result *compare_nokit.tcl cannot be read}

test compare-result-3 {a result with a missing table fails with its name} -body {
    compare_test::failure {compare::result_figures [compare_test::case compare_no_energy.tcl] sky130_fd_sc_hd__inv_1 tt_025C_0v30 1500 0.006}
} -match glob -result {characteriser result *compare_no_energy.tcl, arc A to Y: no energy table for the output rising}

test compare-result-4 {a result of another corner fails} -body {
    compare_test::failure {compare::result_figures [compare_test::case compare_on.tcl] sky130_fd_sc_hd__inv_1 tt_025C_1v80 1500 0.006}
} -match glob -result {characteriser result *compare_on.tcl is of corner tt_025C_0v30, expected tt_025C_1v80}

test compare-result-5 {a not functional kit result prints not functional} -body {
    set library [compare::load_liberty [compare_test::case compare_small.lib]]
    set project [compare::liberty_figures $library compare_small.lib rrsrc__inv_1 3 20]
    set kit [compare::result_figures [compare_test::case compare_off.tcl] sky130_fd_sc_hd__nor2_1 tt_025C_0v30 1500 0.006]
    set text [compare::main_table {rrsrc__inv_1 sky130_fd_sc_hd__nor2_1} tt_025C_0v30 \
        [dict create tt_025C_0v30 [dict create rrsrc__inv_1 $project sky130_fd_sc_hd__nor2_1 $kit]]]
    lmap line [lrange [split $text \n] 2 end] {lrange [split $line |] 4 6}
} -result {{{ 12 } { not functional } { n/a }} {{ 5 } { not functional } { n/a }} {{ 0.2 } { not functional } { n/a }} {{ 0.25 } { not functional } { n/a }}}

test compare-result-6 {the faults of a not functional kit result are listed} -body {
    set kit [compare::result_figures [compare_test::case compare_off.tcl] sky130_fd_sc_hd__nor2_1 tt_025C_0v30 1500 0.006]
    lindex [split [compare::fault_lines sky130_fd_sc_hd__nor2_1 [dict create sky130_fd_sc_hd__nor2_1 $kit]] \n] end
} -result {| sky130_fd_sc_hd__nor2_1 | Y = 0.1234 V in state !A&!B, expected 0.3 V |}

# AREA AND RATIO
test compare-area-1 {the tap area comes from its LEF} -body {
    format %.4f [compare::lef_area [file join $root lef rrsrc rrsrc__tap_1.lef] rrsrc__tap_1]
} -result 1.2512

test compare-area-2 {a macro missing from the LEF fails with its name} -body {
    compare_test::failure {compare::lef_area [file join $root lef rrsrc rrsrc__tap_1.lef] nokit__tap_1}
} -match glob -result {LEF file *rrsrc__tap_1.lef has no MACRO nokit__tap_1}

test compare-ratio-1 {the ratio is project over kit} -body {
    list [compare::ratio_text {functional 1 area 5.0048} {functional 1 area 3.7536} area] \
        [compare::ratio_text {functional 1 area 3.7536} {functional 1 area 5.0048} area]
} -result {1.33 0.75}

# BUFFER AND AREA-ONLY CELLS
test compare-arc-1 {a buffer is read from A to X, and the other cells to Y} -body {
    lmap name {rrsrc__buf_2 rr12t__buf_2 sky130_fd_sc_hd__buf_2 rrsrc__inv_2 sky130_fd_sc_hd__inv_2 rrsrc__aoi21_1} {
        compare::label [lindex [dict get $compare::quantities rise] 0] $name
    }
} -result {{Delay A to X, output rise} {Delay A to X, output rise} {Delay A to X, output rise} {Delay A to Y, output rise} {Delay A to Y, output rise} {Delay A1 to Y, output rise}}

# Hand figures at 1500 ns and 0.006 pF, a grid point of the case: energy
# (0.000270114 + 0.000576381) / 2.
test compare-buf-1 {figures of a buffer from its Liberty tables} -body {
    set library [compare::load_liberty [compare_test::case verilog_views.lib]]
    set found [compare::liberty_figures $library verilog_views.lib rrsrc__buf_2 1500 0.006]
    list [dict get $found rise] [dict get $found fall] [format %.10f [dict get $found energy]] \
        [dict get $found leakage] [dict get $found grid]
} -result {3989.53 2537.79 0.0004232475 0.00117493 1}

test compare-tie-1 {a tie cell has no arc to compare, which fails rather than reads as zero} -body {
    set library [compare::load_liberty [compare_test::case verilog_views.lib]]
    compare_test::failure {compare::liberty_figures $library verilog_views.lib rrsrc__conb_1 1500 0.006}
} -result {verilog_views.lib: cell rrsrc__conb_1 has no pin Y}

test compare-area-3 {the tie, fill and tap cells have area rows beside their kit cells} -body {
    set areas {}
    foreach {ours theirs} [concat $compare::pairs $compare::area_only] {
        dict set areas $ours 2.5
        dict set areas $theirs 1.25
    }
    lrange [split [compare::area_table $areas] \n] end-2 end
} -result {{| rrsrc__conb_1 | sky130_fd_sc_hd__conb_1 | 2.5 | 1.25 | 2 |} {| rrsrc__fill_1 | sky130_fd_sc_hd__fill_1 | 2.5 | 1.25 | 2 |} {| rrsrc__tap_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 2.5 | 1.25 | 2 |}}

# The kit's LEF gives 1.38, 0.46, 1.38 and 1.84 um by 2.72 um.
test compare-area-4 {the kit's tie, fill, inv_2 and buf_2 areas come from its LEF} -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    lmap name {sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__buf_2} {
        format %.4f [compare::lef_area $path $name]
    }
} -result {3.7536 1.2512 3.7536 5.0048}
