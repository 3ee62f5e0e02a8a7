# Usage: tclsh char/liberty.tcl CORNER LIBERTY LEF_DIR RESULT...
# Writes one Liberty file for one corner from the characteriser's results.

set here [file dirname [file normalize [info script]]]
foreach file {corners cells logic} {
    source [file join $here $file.tcl]
}

namespace eval liberty {
    variable root [file dirname $here]
    variable passive {tap_1 fill_1}   ;# cells with no logic, given area and supplies only
    variable pg_types {
        VGND {pg_type : primary_ground; voltage_name : VGND;}
        VNB {pg_type : pwell; voltage_name : VNB; physical_connection : device_layer;}
        VPB {pg_type : nwell; voltage_name : VPB; physical_connection : device_layer;}
        VPWR {pg_type : primary_power; voltage_name : VPWR;}
    }
}

proc liberty::number {value} {
    return [format %.6g $value]
}

proc liberty::row {values} {
    set text {}
    foreach value $values {
        lappend text [number $value]
    }
    return [join $text ", "]
}

proc liberty::table {indent kind template figures values} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{" \
        "$pad    index_1 (\"[row [dict get $figures slews]]\");" \
        "$pad    index_2 (\"[row [dict get $figures loads]]\");" \
        "$pad    values ( \\"]
    set last [expr {[llength $values] - 1}]
    set count 0
    foreach values_row $values {
        set end [expr {$count == $last ? " \\" : ", \\"}]
        lappend lines "$pad        \"[row $values_row]\"$end"
        incr count
    }
    lappend lines "$pad    );" "$pad\}"
    return [join $lines \n]
}

proc liberty::lef_text {lef_dir cell} {
    set path [file join $lef_dir $cell.lef]
    if {![file readable $path]} {
        error "$cell: LEF $path cannot be read for the area"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc liberty::lef_size {lef_dir cell} {
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [lef_text $lef_dir $cell] -> width height]} {
        error "$cell: [file join $lef_dir $cell.lef] has no SIZE"
    }
    return [expr {$width * $height}]
}

# Pins of the cell's macro in LEF order, each with its USE.
proc liberty::lef_pins {lef_dir cell} {
    set path [file join $lef_dir $cell.lef]
    set pins {}
    set macro ""
    set pin ""
    foreach line [split [lef_text $lef_dir $cell] \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
            }
            PIN {
                if {$macro eq $cell} {
                    set pin [lindex $words 1]
                    dict set pins $pin ""
                }
            }
            USE {
                if {$pin ne ""} {
                    dict set pins $pin [lindex $words 1]
                }
            }
            END {
                if {[lindex $words 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }
    if {![dict size $pins]} {
        error "$cell: $path has no PIN of MACRO $cell"
    }
    return $pins
}

proc liberty::pg_pins {{names {VGND VNB VPB VPWR}}} {
    variable pg_types
    set lines {}
    foreach name $names {
        lappend lines "        pg_pin ($name) \{ [dict get $pg_types $name] \}"
    }
    return [join $lines \n]
}

# A passive cell takes exactly the supply pins of its LEF, and has no other pin.
proc liberty::passive_pins {lef_dir cell} {
    variable pg_types
    set names {}
    dict for {pin use} [lef_pins $lef_dir $cell] {
        if {![dict exists $pg_types $pin] || $use ni {POWER GROUND}} {
            error "$cell: LEF pin $pin (USE '$use') is not a supply, and a cell with no logic has only supplies"
        }
        lappend names $pin
    }
    return [lsort $names]
}

proc liberty::header {library corner} {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set first [dict get $corner slews]
    return [join [list \
        "library (${library}__$name) \{" \
        "    technology (cmos);" \
        "    delay_model : table_lookup;" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1, pf);" \
        "    input_threshold_pct_rise : 50;" \
        "    input_threshold_pct_fall : 50;" \
        "    output_threshold_pct_rise : 50;" \
        "    output_threshold_pct_fall : 50;" \
        "    slew_lower_threshold_pct_rise : 20;" \
        "    slew_upper_threshold_pct_rise : 80;" \
        "    slew_lower_threshold_pct_fall : 20;" \
        "    slew_upper_threshold_pct_fall : 80;" \
        "    slew_derate_from_library : 1;" \
        "    nom_process : 1;" \
        "    nom_temperature : [dict get $corner temp];" \
        "    nom_voltage : $vdd;" \
        "    default_max_transition : [number [lindex $first end]];" \
        "    default_cell_leakage_power : 0;" \
        "    default_leakage_power_density : 0;" \
        "    default_inout_pin_cap : 0;" \
        "    default_input_pin_cap : 0;" \
        "    default_output_pin_cap : 0;" \
        "    default_fanout_load : 1;" \
        "    voltage_map (VPWR, $vdd);" \
        "    voltage_map (VPB, $vdd);" \
        "    voltage_map (VGND, 0);" \
        "    voltage_map (VNB, 0);" \
        "    operating_conditions ($name) \{" \
        "        process : 1;" \
        "        temperature : [dict get $corner temp];" \
        "        voltage : $vdd;" \
        "    \}" \
        "    default_operating_conditions : $name;" \
        "    lu_table_template (delay_template) \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"[row $first]\");" \
        "        index_2 (\"[row [dict get $corner loads]]\");" \
        "    \}" \
        "    power_lut_template (energy_template) \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"[row $first]\");" \
        "        index_2 (\"[row [dict get $corner loads]]\");" \
        "    \}"] \n]
}

proc liberty::cell {figures area} {
    set name [dict get $figures cell]
    set spec [cells::get $name]
    set lines [list "    cell ($name) \{" "        area : [number $area];"]

    # LEAKAGE
    set total 0.0
    set levels [dict get $figures levels]
    foreach level $levels {
        set total [expr {$total + [dict get $level leakage]}]
    }
    lappend lines "        cell_leakage_power : [number [expr {$total / [llength $levels]}]];"
    foreach level $levels {
        set when [logic::when [dict get $level state]]
        # a cell with no inputs has one state, which takes no condition
        set condition [expr {$when eq "" ? "" : "when : \"$when\"; "}]
        lappend lines "        leakage_power () \{ ${condition}value : [number [dict get $level leakage]]; \}"
    }
    lappend lines [pg_pins]

    # INPUTS
    foreach pin [dict get $spec inputs] {
        set values [dict get $figures capacitance $pin]
        set rise [dict get $values rise]
        set fall [dict get $values fall]
        lappend lines "        pin ($pin) \{" \
            "            direction : input;" \
            "            related_power_pin : VPWR;" \
            "            related_ground_pin : VGND;" \
            "            capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
            "            rise_capacitance : [number $rise];" \
            "            fall_capacitance : [number $fall];" \
            "        \}"
    }

    # OUTPUTS
    foreach {output function} [dict get $spec function] {
        lappend lines "        pin ($output) \{" \
            "            direction : output;" \
            "            function : \"$function\";" \
            "            related_power_pin : VPWR;" \
            "            related_ground_pin : VGND;" \
            "            max_capacitance : [number [lindex [dict get $figures loads] end]];"
        foreach pin [dict get $spec inputs] {
            set timing {}
            set power {}
            set sense ""
            foreach arc [dict get $figures arcs] {
                if {[dict get $arc pin] ne $pin || [dict get $arc output] ne $output} {
                    continue
                }
                set sense [dict get $arc sense]
                set edge [expr {[dict get $arc out_rising] ? "rise" : "fall"}]
                lappend timing [table 16 cell_$edge delay_template $figures [dict get $arc delay]]
                lappend timing [table 16 ${edge}_transition delay_template $figures [dict get $arc transition]]
                lappend power [table 16 ${edge}_power energy_template $figures [dict get $arc energy]]
            }
            if {$sense eq ""} {
                continue
            }
            lappend lines "            timing () \{" \
                "                related_pin : \"$pin\";" \
                "                timing_sense : $sense;" \
                "                timing_type : combinational;" \
                {*}$timing \
                "            \}" \
                "            internal_power () \{" \
                "                related_pin : \"$pin\";" \
                {*}$power \
                "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

proc liberty::passive_cell {name area supplies} {
    return [join [list "    cell ($name) \{" "        area : [number $area];" \
        "        cell_leakage_power : 0;" [pg_pins $supplies] "    \}"] \n]
}

proc liberty::main {argv} {
    variable root
    variable passive
    set files [lassign $argv corner_name out lef_dir]
    if {![llength $files]} {
        error "usage: tclsh char/liberty.tcl CORNER LIBERTY LEF_DIR RESULT..."
    }
    set cells {}
    set library ""
    foreach path [lsort $files] {
        unset -nocomplain figures
        source $path
        if {![info exists figures] || [dict get $figures corner] ne $corner_name} {
            error "$path is not a result of corner $corner_name"
        }
        set prefix [lindex [split [string map {__ " "} [dict get $figures cell]]] 0]
        if {$library eq ""} {
            set library $prefix
            set corner [corners::get [file join $root signoff $library.limits.toml] $corner_name]
        } elseif {$prefix ne $library} {
            error "$path is a result of library $prefix, not $library"
        }
        if {![dict get $figures functional]} {
            error "[dict get $figures cell] is not functional at $corner_name"
        }
        lappend cells [cell $figures [lef_size $lef_dir [dict get $figures cell]]]
    }
    foreach name $passive {
        set cell ${library}__$name
        lappend cells [passive_cell $cell [lef_size $lef_dir $cell] [passive_pins $lef_dir $cell]]
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel "/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract. */"
    puts $channel [header $library $corner]
    puts $channel [join $cells \n]
    puts $channel "\}"
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {liberty::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
