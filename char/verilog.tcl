set here [file dirname [file normalize [info script]]]
source [file join $here libparse.tcl]

namespace eval verilog {
    variable entry 2   ;# position in both indexes of the table
    variable supplies {primary_power primary_ground nwell pwell}
}

# FUNCTION
# Liberty binds inversion first, then XOR, AND and OR. The tree keeps that
# order and the Verilog text brackets every compound operand.
proc verilog::parse_function {text} {
    variable tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $text]
    variable position 0
    set tree [parse_level {| +} or parse_and]
    if {$position < [llength $tokens]} {
        error "unexpected '[lindex $tokens $position]' in function \"$text\""
    }
    return $tree
}

proc verilog::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position]
}

proc verilog::take {} {
    variable position
    set token [peek]
    incr position
    return $token
}

proc verilog::parse_level {operators kind lower} {
    set items [list [{*}$lower]]
    while {[peek] in $operators} {
        take
        lappend items [{*}$lower]
    }
    if {[llength $items] == 1} {
        return [lindex $items 0]
    }
    return [list $kind {*}$items]
}

proc verilog::parse_and {} {
    return [parse_level {& *} and parse_xor]
}

proc verilog::parse_xor {} {
    return [parse_level {^} xor parse_unary]
}

proc verilog::parse_unary {} {
    if {[peek] eq "!"} {
        take
        return [list not [parse_unary]]
    }
    set token [take]
    if {$token eq "("} {
        set tree [parse_level {| +} or parse_and]
        if {[take] ne ")"} {
            error "missing ')'"
        }
    } elseif {$token in {0 1}} {
        set tree [list constant $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set tree [list pin $token]
    } elseif {$token eq ""} {
        error "function ends early"
    } else {
        error "unexpected '$token'"
    }
    while {[peek] eq "'"} {
        take
        set tree [list not $tree]
    }
    return $tree
}

proc verilog::leaves {tree} {
    switch [lindex $tree 0] {
        pin {
            return [list [lindex $tree 1]]
        }
        constant {
            return {}
        }
    }
    set names {}
    foreach child [lrange $tree 1 end] {
        foreach name [leaves $child] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    return $names
}

proc verilog::expression {tree} {
    lassign $tree kind value
    switch $kind {
        pin {
            return $value
        }
        constant {
            return 1'b$value
        }
        not {
            return ~[operand $value]
        }
    }
    set operator [dict get {and " & " or " | " xor " ^ "} $kind]
    set parts {}
    foreach child [lrange $tree 1 end] {
        lappend parts [operand $child]
    }
    return [join $parts $operator]
}

proc verilog::operand {tree} {
    if {[lindex $tree 0] in {pin constant not}} {
        return [expression $tree]
    }
    return ([expression $tree])
}

# A function that is one gate on pins becomes a primitive, as in the
# hand-written models. Anything else becomes a continuous assignment.
proc verilog::gate {tree} {
    lassign $tree kind value
    set inverted 0
    if {$kind eq "not" && [lindex $value 0] in {and or xor}} {
        set inverted 1
        set tree $value
        set kind [lindex $tree 0]
    }
    switch $kind {
        pin {
            return [list buf [lindex $tree 1]]
        }
        not {
            if {[lindex $value 0] eq "pin"} {
                return [list not [lindex $value 1]]
            }
            return {}
        }
        and - or - xor {
            set inputs {}
            foreach child [lrange $tree 1 end] {
                if {[lindex $child 0] ne "pin"} {
                    return {}
                }
                lappend inputs [lindex $child 1]
            }
            if {$inverted} {
                set kind [dict get {and nand or nor xor xnor} $kind]
            }
            return [list $kind {*}$inputs]
        }
    }
    return {}
}

# UNITS
proc verilog::time_scale {library} {
    set unit [libparse::attribute $library time_unit]
    if {![regexp {^\s*([0-9.]+)\s*(ps|ns|us)\s*$} $unit -> count name]} {
        error "time_unit '$unit' is not understood"
    }
    return [expr {$count * [dict get {ps 0.001 ns 1.0 us 1000.0} $name]}]
}

proc verilog::load_unit {library} {
    lassign [libparse::attribute $library capacitive_load_unit] count name
    if {![string is double -strict $count] || $count != 1 || [string tolower $name] ni {pf ff}} {
        error "capacitive_load_unit '$count $name' is not understood"
    }
    return [dict get {pf pF ff fF} [string tolower $name]]
}

# Units of index_1 and index_2 come from the table's template.
proc verilog::index_units {library template} {
    set found [libparse::groups $library lu_table_template $template]
    if {![llength $found]} {
        error "table template $template is not defined"
    }
    set units {}
    foreach variable {variable_1 variable_2} {
        set quantity [libparse::attribute [lindex $found 0] $variable ""]
        if {[string match *transition* $quantity]} {
            lappend units time
        } elseif {[string match *capacitance* $quantity]} {
            lappend units load
        } else {
            error "template $template has $variable '$quantity', which is neither a transition nor a capacitance"
        }
    }
    return $units
}

# TIMING ARCS
proc verilog::number {value} {
    return [format %.6g $value]
}

# One table entry with a label such as "index_1 0.2 ns, index_2 0.006 pF".
proc verilog::table_entry {library timing kind where} {
    variable entry
    if {![llength [libparse::groups $timing $kind]]} {
        error "$where has no $kind table"
    }
    set table [libparse::table $timing $kind]
    set first [dict get $table index_1]
    set second [dict get $table index_2]
    set value [lindex [dict get $table values] $entry $entry]
    if {[llength $first] <= $entry || [llength $second] <= $entry || $value eq ""} {
        error "$where has a $kind table smaller than [expr {$entry + 1}] by [expr {$entry + 1}]"
    }

    set scale [time_scale $library]
    set label {}
    foreach name {index_1 index_2} index [list $first $second] unit [index_units $library [dict get $table template]] {
        set point [lindex $index $entry]
        if {$unit eq "time"} {
            lappend label "$name [number [expr {$point * $scale}]] ns"
        } else {
            lappend label "$name [number $point] [load_unit $library]"
        }
    }
    return [list [expr {$value * $scale}] [join $label ", "]]
}

proc verilog::paths {library cell output inputs} {
    set name [dict get $cell name]
    set pin [libparse::pin $cell $output]
    set lines {}
    set covered {}
    foreach {related timing} [libparse::timings $pin] {
        set kind [libparse::attribute $timing timing_type combinational]
        if {$kind ni {combinational combinational_rise combinational_fall}} {
            error "$name pin $output: timing_type $kind is not supported"
        }
        foreach input $related {
            set where "$name pin $output, arc from $input,"
            if {$input ni $inputs} {
                error "$name pin $output: related pin $input is not an input of the cell"
            }
            if {$input in $covered} {
                error "$name pin $output: more than one timing group from $input"
            }
            lappend covered $input
            lassign [table_entry $library $timing cell_rise $where] rise rise_label
            lassign [table_entry $library $timing cell_fall $where] fall fall_label
            if {$fall_label eq $rise_label} {
                set fall_label "the same point"
            }
            lappend lines "        // rise is cell_rise of related pin $input at $rise_label; fall is cell_fall at $fall_label" \
                "        ($input => $output) = ([number $rise], [number $fall]);"
        }
    }
    return [list $lines $covered]
}

# MODELS
proc verilog::supplies {cell kinds} {
    set found {}
    foreach kind $kinds {
        foreach pg_pin [libparse::groups $cell pg_pin] {
            if {[libparse::attribute $pg_pin pg_type ""] eq $kind} {
                lappend found [dict get $pg_pin name]
            }
        }
    }
    return $found
}

proc verilog::ports {signals supplies} {
    set lines {}
    set last [expr {[llength $signals] - 1}]
    foreach {direction name} [concat {*}$signals] {
        set end [expr {[llength $lines] == $last ? "" : ","}]
        lappend lines [format "    %-6s %s%s" $direction $name $end]
    }
    if {[llength $supplies]} {
        lappend lines "`ifdef USE_POWER_PINS"
        if {[llength $signals]} {
            lappend lines "    ,"
        }
        set last [lindex $supplies end]
        foreach name $supplies {
            lappend lines [format "    %-6s %s%s" input $name [expr {$name eq $last ? "" : ","}]]
        }
        lappend lines "`endif"
    }
    return $lines
}

proc verilog::module {source name ports body} {
    return [join [list \
        "// Generated by char/verilog.tcl from $source; do not edit." \
        "`timescale 1ns/1ps" \
        "`default_nettype none" \
        "" \
        "`celldefine" \
        "module $name (" \
        {*}$ports \
        ");" \
        "" \
        {*}$body \
        "endmodule" \
        "`endcelldefine" \
        "" \
        "`default_nettype wire"] \n]
}

# Supply pins in the order of the hand-written models, then any others.
proc verilog::rails {cell} {
    variable supplies
    set rails [supplies $cell $supplies]
    foreach pg_pin [libparse::groups $cell pg_pin] {
        if {[dict get $pg_pin name] ni $rails} {
            lappend rails [dict get $pg_pin name]
        }
    }
    return $rails
}

proc verilog::model {library cell source} {
    set name [dict get $cell name]
    set pins [libparse::pins $cell]

    # cells without signal pins keep the supplies that Liberty gives them
    if {![llength $pins]} {
        set rails [rails $cell]
        if {![llength $rails]} {
            return ""
        }
        return [module $source $name [ports {} $rails] {}]
    }

    set outputs {}
    set inputs {}
    foreach pin $pins {
        set direction [libparse::attribute $pin direction ""]
        if {$direction eq "input"} {
            lappend inputs [dict get $pin name]
        } elseif {$direction eq "output" && [libparse::attribute $pin function ""] ne ""} {
            lappend outputs [dict get $pin name]
        } else {
            error "$name pin [dict get $pin name]: direction '$direction' without a function is not supported"
        }
    }
    if {![llength $outputs]} {
        return ""
    }

    # LOGIC
    set logic {}
    set timing {}
    set count [dict create]
    foreach output $outputs {
        set function [libparse::attribute [libparse::pin $cell $output] function]
        if {[catch {parse_function $function} tree]} {
            error "$name pin $output: $tree"
        }
        set used [leaves $tree]
        foreach input $used {
            if {$input ni $inputs} {
                error "$name pin $output: function \"$function\" names $input, which is not an input"
            }
        }
        set primitive [gate $tree]
        if {[llength $primitive]} {
            set kind [lindex $primitive 0]
            dict incr count $kind
            set instance $kind[expr {[dict get $count $kind] - 1}]
            lappend logic "    $kind $instance ([join [list $output {*}[lrange $primitive 1 end]] {, }]);"
        } else {
            lappend logic "    assign $output = [expression $tree];"
        }

        lassign [paths $library $cell $output $inputs] lines covered
        foreach input $used {
            if {$input ni $covered} {
                error "$name pin $output: no timing group from $input"
            }
        }
        lappend timing {*}$lines
    }

    set body [concat $logic {""}]
    if {[llength $timing]} {
        lappend body "    specify" {*}$timing "    endspecify" ""
    }
    set signals {}
    foreach output $outputs {
        lappend signals [list output $output]
    }
    foreach input $inputs {
        lappend signals [list input $input]
    }
    return [module $source $name [ports $signals [rails $cell]] $body]
}

proc verilog::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh char/verilog.tcl LIBERTY OUT_DIR"
    }
    lassign $argv path folder
    set library [libparse::load $path]
    set source [file tail $path]

    # every model is built before any file is written
    set models {}
    foreach cell [libparse::cells $library] {
        set text [model $library $cell $source]
        if {$text ne ""} {
            lappend models [dict get $cell name] $text
        }
    }
    if {![llength $models]} {
        error "$source has no cell to model"
    }
    file mkdir $folder
    foreach {name text} $models {
        set channel [open [file join $folder $name.v] w]
        puts $channel $text
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
