# Usage: tclsh char/compare.tcl OUT.md

set here [file dirname [file normalize [info script]]]
source [file join $here libparse.tcl]
source [file join $here provenance.tcl]

namespace eval compare {
    variable root [file dirname $here]
    variable pairs {
        rrsrc__inv_1   sky130_fd_sc_hd__inv_1
        rrsrc__nand2_1 sky130_fd_sc_hd__nand2_1
        rrsrc__nor2_1  sky130_fd_sc_hd__nor2_1
        rrsrc__aoi21_1 sky130_fd_sc_hd__a21oi_1
        rrsrc__oai21_1 sky130_fd_sc_hd__o21ai_1
        rrsrc__inv_2   sky130_fd_sc_hd__inv_2
        rrsrc__buf_2   sky130_fd_sc_hd__buf_2
    }
    # The kit's conb_1 holds resistors, so it is compared on area only.
    variable area_only {
        rrsrc__conb_1 sky130_fd_sc_hd__conb_1
        rrsrc__fill_1 sky130_fd_sc_hd__fill_1
        rrsrc__tap_1  sky130_fd_sc_hd__tapvpwrvgnd_1
    }
    variable arc {A Y}
    variable first_input {
        rrsrc__aoi21_1 A1 rrsrc__oai21_1 A1 rr12t__aoi21_1 A1 rr12t__oai21_1 A1
        sky130_fd_sc_hd__a21oi_1 A1 sky130_fd_sc_hd__o21ai_1 A1
    }
    variable output_of {
        rrsrc__buf_2 X rr12t__buf_2 X sky130_fd_sc_hd__buf_2 X
    }
    variable points {
        tt_025C_1v80 {slew 0.2  load 0.006 kit liberty}
        tt_025C_0v30 {slew 1500 load 0.006 kit characteriser}
    }
    variable quantities {
        rise    {"Delay %s to %s, output rise" ns}
        fall    {"Delay %s to %s, output fall" ns}
        energy  {"Switching energy" pJ}
        leakage {"Leakage" nW}
    }
    variable units {time_unit 1ns voltage_unit 1V leakage_power_unit 1nW}
    variable thresholds {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1
    }
    variable margin 0.10   ;# method check tolerance
}

# TABLE LOOKUP
proc compare::bracket {index value what} {
    set count [llength $index]
    if {!$count} {
        error "$what index is empty"
    }
    for {set position 1} {$position < $count} {incr position} {
        if {[lindex $index $position] <= [lindex $index $position-1]} {
            error "$what index '$index' is not increasing"
        }
    }
    set found [lsearch -exact -real $index $value]
    if {$found >= 0} {
        return [list $found $found 0.0]
    }
    for {set position 0} {$position < $count - 1} {incr position} {
        set low [lindex $index $position]
        set high [lindex $index $position+1]
        if {$low < $value && $value < $high} {
            return [list $position [expr {$position + 1}] [expr {double($value - $low) / ($high - $low)}]]
        }
    }
    error "$what $value lies outside the grid [lindex $index 0] to [lindex $index end]"
}

proc compare::check_shape {table} {
    set values [dict get $table values]
    if {[llength $values] != [llength [dict get $table index_1]]} {
        error "[llength $values] rows for [llength [dict get $table index_1]] values of index_1"
    }
    foreach row $values {
        if {[llength $row] != [llength [dict get $table index_2]]} {
            error "a row of [llength $row] values for [llength [dict get $table index_2]] values of index_2"
        }
    }
}

proc compare::on_grid {table slew load} {
    return [expr {[lsearch -exact -real [dict get $table index_1] $slew] >= 0
        && [lsearch -exact -real [dict get $table index_2] $load] >= 0}]
}

# The entry itself at a grid point, bilinear interpolation between grid values.
proc compare::lookup {table slew load} {
    check_shape $table
    lassign [bracket [dict get $table index_1] $slew slew] row next across
    lassign [bracket [dict get $table index_2] $load load] column after down
    set values [dict get $table values]
    if {$row == $next && $column == $after} {
        return [lindex $values $row $column]
    }
    set corner [lindex $values $row $column]
    set right [lindex $values $row $after]
    set below [lindex $values $next $column]
    set opposite [lindex $values $next $after]
    return [expr {(1.0 - $across) * (1.0 - $down) * $corner + (1.0 - $across) * $down * $right
        + $across * (1.0 - $down) * $below + $across * $down * $opposite}]
}

# LEF AREA
proc compare::lef_area {path macro} {
    if {![file isfile $path] || ![file readable $path]} {
        error "LEF file $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set inside [expr {[lindex $words 1] eq $macro}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq "END" && [lindex $words 1] eq $macro} {
            break
        }
        if {[regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $line -> width height]} {
            return [expr {$width * $height}]
        }
    }
    if {$inside} {
        error "MACRO $macro in $path has no SIZE"
    }
    error "LEF file $path has no MACRO $macro"
}

# LIBERTY FIGURES
proc compare::load_liberty {path} {
    set library [libparse::load $path]
    check_library $library "Liberty file $path"
    return $library
}

# Units and measuring thresholds must match, or the figures are not comparable.
proc compare::check_library {library source} {
    variable units
    variable thresholds
    dict for {name value} $units {
        set found [libparse::attribute $library $name ""]
        if {$found ne $value} {
            error "$source has $name '$found', expected '$value'"
        }
    }
    lassign [libparse::attribute $library capacitive_load_unit ""] scale unit
    if {![string is double -strict $scale] || $scale != 1 || [string tolower $unit] ne "pf"} {
        error "$source has capacitive_load_unit '$scale $unit', expected '1 pf'"
    }
    dict for {name value} $thresholds {
        set found [libparse::attribute $library $name ""]
        if {![string is double -strict $found] || $found != $value} {
            error "$source has $name '$found', expected $value"
        }
    }
}

# Exactly one group must be related to the pin, so no table is picked over another.
proc compare::related {groups pin what} {
    set found {}
    foreach group $groups {
        if {$pin in [libparse::attribute $group related_pin ""]} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "$what: [llength $found] groups related to pin $pin, expected one"
    }
    return [lindex $found 0]
}

proc compare::liberty_table {group type context} {
    if {![llength [libparse::groups $group $type]]} {
        error "$context has no $type table"
    }
    if {[catch {
        set table [libparse::table $group $type]
        if {![llength [dict get $table index_1]] || ![llength [dict get $table index_2]]} {
            error "index_1 or index_2 is missing"
        }
        check_shape $table
    } message]} {
        error "$context, $type table: $message"
    }
    return $table
}

# The arc compared: A to Y, or the first input where a cell has no A, and
# X where a cell has no Y.
proc compare::arc_of {name} {
    variable arc
    variable first_input
    variable output_of
    lassign $arc pin output
    if {[dict exists $first_input $name]} {
        set pin [dict get $first_input $name]
    }
    if {[dict exists $output_of $name]} {
        set output [dict get $output_of $name]
    }
    return [list $pin $output]
}

# A quantity's label with the arc of the cell filled in.
proc compare::label {text name} {
    return [format $text {*}[arc_of $name]]
}

proc compare::liberty_figures {library source name slew load} {
    lassign [arc_of $name] pin output
    if {[catch {
        set cell [libparse::cell $library $name]
        set out [libparse::pin $cell $output]
    } message]} {
        error "$source: $message"
    }
    set context "$source, cell $name, arc $pin to $output"
    set timing [related [libparse::groups $out timing] $pin "$context, timing"]
    set power [related [libparse::groups $out internal_power] $pin "$context, internal_power"]

    set found [dict create functional 1]
    set grid 1
    foreach {key group type} [list rise $timing cell_rise fall $timing cell_fall \
            rise_power $power rise_power fall_power $power fall_power] {
        set table [liberty_table $group $type $context]
        if {[catch {dict set found $key [lookup $table $slew $load]} message]} {
            error "$context, $type table: $message"
        }
        set grid [expr {$grid && [on_grid $table $slew $load]}]
    }
    dict set found energy [expr {([dict get $found rise_power] + [dict get $found fall_power]) / 2.0}]
    dict unset found rise_power
    dict unset found fall_power

    set leakage [libparse::attribute $cell cell_leakage_power ""]
    if {![string is double -strict $leakage]} {
        error "$source, cell $name has no cell_leakage_power"
    }
    dict set found leakage $leakage
    dict set found grid $grid
    return $found
}

# CHARACTERISER FIGURES
proc compare::read_result {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "characteriser result $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set child [interp create -safe]
    set status [catch {
        $child eval $text
        $child eval {set figures}
    } figures]
    interp delete $child
    if {$status} {
        error "characteriser result $path cannot be read: $figures"
    }
    return $figures
}

proc compare::result_field {figures key path} {
    if {![dict exists $figures $key]} {
        error "characteriser result $path has no $key"
    }
    return [dict get $figures $key]
}

proc compare::result_figures {path name corner slew load} {
    lassign [arc_of $name] pin output
    set figures [read_result $path]
    foreach {key expected} [list cell $name corner $corner] {
        if {[result_field $figures $key $path] ne $expected} {
            error "characteriser result $path is of $key [dict get $figures $key], expected $expected"
        }
    }
    if {![result_field $figures functional $path]} {
        return [dict create functional 0 faults [result_field $figures faults $path]]
    }

    set context "characteriser result $path, arc $pin to $output"
    set found [dict create functional 1]
    set grid 1
    set energies {}
    foreach {key rising} {rise 1 fall 0} {
        set matching {}
        foreach entry [result_field $figures arcs $path] {
            if {[dict get $entry pin] eq $pin && [dict get $entry output] eq $output
                    && [dict get $entry out_rising] == $rising} {
                lappend matching $entry
            }
        }
        if {[llength $matching] != 1} {
            error "$context: [llength $matching] arcs with the output [expr {$rising ? "rising" : "falling"}], expected one"
        }
        set entry [lindex $matching 0]
        foreach kind {delay energy} {
            if {![dict exists $entry $kind]} {
                error "$context: no $kind table for the output [expr {$rising ? "rising" : "falling"}]"
            }
            set table [dict create index_1 [result_field $figures slews $path] \
                index_2 [result_field $figures loads $path] values [dict get $entry $kind]]
            if {[catch {set value [lookup $table $slew $load]} message]} {
                error "$context, $kind table: $message"
            }
            set grid [expr {$grid && [on_grid $table $slew $load]}]
            if {$kind eq "delay"} {
                dict set found $key $value
            } else {
                lappend energies $value
            }
        }
    }
    dict set found energy [expr {([lindex $energies 0] + [lindex $energies 1]) / 2.0}]

    # Same mean over input states as cell_leakage_power in char/liberty.tcl
    set levels [result_field $figures levels $path]
    if {![llength $levels]} {
        error "characteriser result $path has no static levels"
    }
    set total 0.0
    foreach level $levels {
        set total [expr {$total + [dict get $level leakage]}]
    }
    dict set found leakage [expr {$total / [llength $levels]}]
    dict set found grid $grid
    return $found
}

# TEXT
proc compare::number {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

proc compare::figure_text {figures key} {
    if {![dict get $figures functional]} {
        return "not functional"
    }
    return [number [dict get $figures $key]]
}

proc compare::ratio_text {project kit key} {
    if {![dict get $project functional] || ![dict get $kit functional]} {
        return "n/a"
    }
    set denominator [dict get $kit $key]
    if {$denominator == 0} {
        return "undefined"
    }
    set ratio [expr {double([dict get $project $key]) / $denominator}]
    if {abs($ratio) >= 100} {
        return [format %.0f $ratio]
    }
    return [format %.3g $ratio]
}

proc compare::short {name} {
    regsub {^(rrsrc|sky130_fd_sc_hd)__} $name "" name
    return $name
}

proc compare::row {cells} {
    return "| [join $cells " | "] |"
}

proc compare::lookup_text {found} {
    set grids [lsort -unique [lmap figures $found {
        if {![dict get $figures functional]} continue
        dict get $figures grid
    }]]
    switch -- $grids {
        1 {return "table entry"}
        0 {return "bilinear interpolation"}
        {0 1} {return "table entry or bilinear interpolation"}
    }
    return "no functional cell"
}

# TABLES
proc compare::area_table {areas} {
    variable pairs
    variable area_only
    set lines [list [row {{Project cell} {Kit cell} {Project (um2)} {Kit (um2)} Ratio}] [row {--- --- ---: ---: ---:}]]
    foreach {ours theirs} [concat $pairs $area_only] {
        set project [dict create functional 1 area [dict get $areas $ours]]
        set kit [dict create functional 1 area [dict get $areas $theirs]]
        lappend lines [row [list $ours $theirs [number [dict get $areas $ours]] \
            [number [dict get $areas $theirs]] [ratio_text $project $kit area]]]
    }
    return [join $lines \n]
}

# Project and kit figures of every pair at each corner, ratios beside them.
proc compare::main_table {pairs corners data} {
    variable quantities
    set head {Cell Figure Unit}
    set rule {--- --- ---}
    foreach corner $corners {
        lappend head "Project $corner" "Kit $corner" Ratio
        lappend rule ---: ---: ---:
    }
    set lines [list [row $head] [row $rule]]
    foreach {ours theirs} $pairs {
        dict for {key description} $quantities {
            lassign $description label unit
            set cells [list [short $ours] [label $label $ours] $unit]
            foreach corner $corners {
                set project [dict get $data $corner $ours]
                set kit [dict get $data $corner $theirs]
                lappend cells [figure_text $project $key] [figure_text $kit $key] [ratio_text $project $kit $key]
            }
            lappend lines [row $cells]
        }
    }
    return [join $lines \n]
}

proc compare::fault_lines {names found} {
    set lines {}
    foreach name $names {
        set figures [dict get $found $name]
        if {[dict get $figures functional]} {
            continue
        }
        foreach fault [dict get $figures faults] {
            lappend lines [row [list $name $fault]]
        }
    }
    if {![llength $lines]} {
        return {}
    }
    return [join [linsert $lines 0 [row {Cell Fault}] [row {--- ---}]] \n]
}

proc compare::check_table {pairs ours theirs} {
    variable quantities
    variable margin
    set within "Within [format %.0f [expr {$margin * 100}]]%"
    set lines [list [row [list Cell Figure Unit {Our characteriser} {Kit Liberty} Ratio $within]] \
        [row {--- --- --- ---: ---: ---: ---}]]
    set outside 0
    foreach {project kit} $pairs {
        set measured [dict get $ours $kit]
        set listed [dict get $theirs $kit]
        dict for {key description} $quantities {
            lassign $description label unit
            set ratio [ratio_text $measured $listed $key]
            set close [expr {[string is double -strict $ratio] && abs($ratio - 1.0) <= $margin}]
            incr outside [expr {!$close}]
            lappend lines [row [list [short $kit] [label $label $kit] $unit [figure_text $measured $key] \
                [figure_text $listed $key] $ratio [expr {$close ? "yes" : "no"}]]]
        }
    }
    return [list [join $lines \n] $outside]
}

# REPORT
proc compare::main {argv} {
    variable root
    variable pairs
    variable area_only
    variable points
    variable quantities
    variable margin
    if {[llength $argv] != 1} {
        error "usage: tclsh char/compare.tcl OUT.md"
    }
    set out [lindex $argv 0]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit_root [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    lassign [provenance::of $root] commit dirty

    # AREA
    set areas {}
    foreach {ours theirs} [concat $pairs $area_only] {
        dict set areas $ours [lef_area [file join $root lef rrsrc $ours.lef] $ours]
        dict set areas $theirs [lef_area [file join $kit_root lef sky130_fd_sc_hd.lef] $theirs]
    }

    # PROJECT LIBERTY
    set data {}
    set sources {}
    foreach corner [dict keys $points] {
        set slew [dict get $points $corner slew]
        set load [dict get $points $corner load]
        set path [file join $root build lib rrsrc__$corner.lib]
        set library [load_liberty $path]
        set found {}
        foreach {ours theirs} $pairs {
            dict set data $corner $ours [liberty_figures $library [provenance::shown_path $root $path] $ours $slew $load]
            lappend found [dict get $data $corner $ours]
        }
        dict set sources $corner project [list "build/lib/rrsrc__$corner.lib" [lookup_text $found]]
    }

    # KIT
    set kit_library [load_liberty [file join $kit_root lib sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set kit_name [dict get $kit_library name]
    set kit_corner [libparse::attribute $kit_library default_operating_conditions]
    foreach corner [dict keys $points] {
        set slew [dict get $points $corner slew]
        set load [dict get $points $corner load]
        set found {}
        foreach {ours theirs} $pairs {
            if {[dict get $points $corner kit] eq "liberty"} {
                if {$corner ne $kit_corner} {
                    error "kit Liberty $kit_name is of corner $kit_corner, not $corner"
                }
                set kit_figures [liberty_figures $kit_library "kit Liberty $kit_name" $theirs $slew $load]
                set source "kit Liberty $kit_name"
            } else {
                set path [file join $root build char $corner $theirs.tcl]
                set kit_figures [result_figures $path $theirs $corner $slew $load]
                set source "characteriser results build/char/$corner/sky130_fd_sc_hd__*.tcl"
            }
            dict set data $corner $theirs $kit_figures
            lappend found $kit_figures
        }
        dict set sources $corner kit [list $source [lookup_text $found]]
    }

    # METHOD CHECK
    set slew [dict get $points $kit_corner slew]
    set load [dict get $points $kit_corner load]
    set measured {}
    set found {}
    foreach {ours theirs} $pairs {
        set path [file join $root build char $kit_corner $theirs.tcl]
        dict set measured $theirs [result_figures $path $theirs $kit_corner $slew $load]
        lappend found [dict get $measured $theirs]
    }
    set check_lookup [lookup_text $found]
    lassign [check_table $pairs $measured [dict get $data $kit_corner]] check_lines outside

    # TEXT
    set kit_cells {}
    foreach {ours theirs} $pairs {
        lappend kit_cells $theirs
    }
    set faults [fault_lines $kit_cells [dict get $data tt_025C_0v30]]
    set state [provenance::state $dirty]
    set lines [list \
        "<!-- Generated by char/compare.tcl; do not edit. -->" \
        "# Kit comparison" \
        "" \
        "We compare the rrsrc cells with their counterparts in the SKY130 high-density library (sky130_fd_sc_hd): the inverter at two drive strengths, the buffer, the two-input NAND and NOR, the AND-OR-invert and OR-AND-invert gates of three inputs, the tie cell, the filler and the well tap. The logic cells are compared on the arc from A to Y (to X in the buffers, from A1 in a21oi_1, o21ai_1 and ours) at one point of each corner. The tie, fill and tap cells are compared on their area only, because the kit's conb_1 ties its outputs through resistors and the other two have no logic." \
        "" \
        "This note was written by `tclsh char/compare.tcl [provenance::shown_path $root $out]` at commit $commit, from $state. The make target kit_compare extracts and characterises the kit cells and then runs the script." \
        "" \
        "## Method" \
        "" \
        "Ratios are project over kit. The figures are read at these points:" \
        "" \
        [row {Corner {Input slew} Load {Project source} {Kit source}}] \
        [row {--- ---: ---: --- ---}]]
    foreach corner [dict keys $points] {
        lassign [dict get $sources $corner project] project_source project_lookup
        lassign [dict get $sources $corner kit] kit_source kit_lookup
        lappend lines [row [list $corner "[dict get $points $corner slew] ns" "[dict get $points $corner load] pF" \
            "$project_source ($project_lookup)" "$kit_source ($kit_lookup)"]]
    }
    lappend lines "" \
        "- Delays are cell_rise and cell_fall of the timing group of pin Y (X) related to pin A (A1). Rise and fall name the output edge. Every source measures delay at 50% of the supply and slew from 20% to 80%, and the script checks these thresholds and the units in both Liberty files." \
        "- Switching energy per transition is the mean of rise_power and fall_power of the internal_power group of pin Y (X) related to pin A (A1), with nothing added. The kit books about half of the load's energy (C V^2 / 2) as positive rise_power and negative fall_power, and our characteriser takes the load's charge out, so the mean is the energy of the cell itself in both. The kit's internal_power groups on input pins are left out." \
        "- Leakage is cell_leakage_power, the mean over input states. For a characteriser result we take the same mean of its static levels, as char/liberty.tcl does." \
        "- Area is the SIZE of the macro in lef/rrsrc and in the kit's LEF." \
        "- The kit ships no Liberty at 0.30 V, so we extract its cells with signoff extract and characterise them with char/characterise.tcl, as for our own cells. A kit cell that fails the static level check reads not functional." \
        "" \
        "## Area" \
        "" \
        [area_table $areas] \
        "" \
        "## Figures" \
        "" \
        [main_table $pairs [dict keys $points] $data] \
        "" \
        "## Kit at 0.30 V" \
        ""
    if {$faults eq ""} {
        lappend lines "Every kit cell passes the static level check at tt_025C_0v30, so there are no static level faults to list."
    } else {
        lappend lines "These static level faults were found by the characteriser on the kit cells at tt_025C_0v30. A level more than 10% of the supply from its rail is a fault." "" $faults
    }
    set margin_text [format %.0f [expr {$margin * 100}]]
    lappend lines "" \
        "## Method check at 1.80 V" \
        "" \
        "To check our method, we also characterise the kit cells at $kit_corner (build/char/$kit_corner/sky130_fd_sc_hd__*.tcl, $check_lookup) and set the figures beside the kit's own Liberty at the same point ($slew ns, $load pF). Here the ratio is our figure over the kit's." \
        "" \
        $check_lines \
        ""
    set total [expr {[llength $pairs] / 2 * [dict size $quantities]}]
    if {!$outside} {
        lappend lines "Every figure is within $margin_text% of the kit's Liberty."
    } else {
        lappend lines "$outside of $total figures differ from the kit's Liberty by more than $margin_text%."
    }

    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
