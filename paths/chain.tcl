# The timed chain of rrsrc cells, its netlists and its input driver.

namespace eval path {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable top chain

    # Each stage's output pin and whether it inverts come from its cell's
    # function with the sides tied.
    variable stages {
        {cell rrsrc__inv_1   pin A  sides {}}
        {cell rrsrc__nand2_1 pin A  sides {B 1}}
        {cell rrsrc__nor2_1  pin B  sides {A 0}}
        {cell rrsrc__inv_1   pin A  sides {}}
        {cell rrsrc__aoi21_1 pin A1 sides {A2 1 B1 0}}
        {cell rrsrc__oai21_1 pin A2 sides {A1 0 B1 1}}
        {cell rrsrc__nand2_1 pin B  sides {A 1}}
        {cell rrsrc__nor2_1  pin A  sides {B 0}}
        {cell rrsrc__buf_2   pin A  sides {}}
        {cell rrsrc__inv_2   pin A  sides {}}
    }

    # Extra loads off the path, each on the output of the stage named. Two
    # sit on buf_2, so that a cell of drive 2 is timed into a fan-out.
    variable spares {
        {stage 2 cell rrsrc__inv_1   pin A sides {}}
        {stage 5 cell rrsrc__nand2_1 pin A sides {B 1}}
        {stage 9 cell rrsrc__inv_2   pin A sides {}}
        {stage 9 cell rrsrc__nor2_1  pin B sides {A 0}}
    }

    # Input slew in ns and output load in pF at each corner. The slews sit
    # among the output slews of the chain's own stages.
    variable settings {
        tt_025C_0v30 {slew 1000 load 0.005}
        ss_025C_0v30 {slew 3000 load 0.005}
    }

    # The characteriser's straight ramp: full swing over slew / 0.6.
    variable ramp [list 0.0 0.0 [expr {1.0 / 0.6}] 1.0]
}

proc path::setting {corner key} {
    variable settings
    if {![dict exists $settings $corner]} {
        error "the path test has no settings for corner '$corner'"
    }
    return [dict get $settings $corner $key]
}

interp alias {} path::write {} char::write_file

# NETS
proc path::net {index} {
    variable stages
    if {$index == 0} {
        return in
    }
    if {$index == [llength $stages]} {
        return out
    }
    return n$index
}

proc path::instance {index} {
    return stage$index
}

# CELL FUNCTIONS
proc path::output {name} {
    set outputs [dict get [cells::get $name] outputs]
    if {[llength $outputs] != 1} {
        error "$name has the outputs {$outputs}, and a chain stage needs exactly one"
    }
    return [lindex $outputs 0]
}

# 1 if the stage's output follows its pin, 0 if it inverts it.
proc path::follows {stage} {
    set name [dict get $stage cell]
    set pin [dict get $stage pin]
    set sides [dict get $stage sides]
    set output [output $name]
    set function [dict get [cells::get $name] function $output]
    set low [logic::evaluate $function [dict merge $sides [list $pin 0]]]
    set high [logic::evaluate $function [dict merge $sides [list $pin 1]]]
    if {$low == $high} {
        set tied [expr {[dict size $sides] ? " with [logic::when $sides]" : ""}]
        error "$name$tied does not pass $pin to $output"
    }
    return $high
}

# Edge of the input and of each stage output, 1 for rising.
proc path::edges {stages in_rising} {
    set found [list $in_rising]
    foreach stage $stages {
        set rising [lindex $found end]
        lappend found [expr {[follows $stage] ? $rising : !$rising}]
    }
    return $found
}

proc path::out_rising {index in_rising} {
    variable stages
    return [lindex [edges [lrange $stages 0 [expr {$index - 1}]] $in_rising] end]
}

# Checks that each stage passes its pin's edge to its one output and that
# each spare load is a cell input on a stage output, from the cell functions.
proc path::check_chain {stages spares} {
    if {![llength $stages]} {
        error "the chain has no stage"
    }
    set index 0
    foreach stage [concat $stages $spares] {
        incr index
        set name [dict get $stage cell]
        set cell [cells::get $name]
        set pin [dict get $stage pin]
        set sides [dict get $stage sides]
        set where [expr {[dict exists $stage stage] ? "spare load on stage [dict get $stage stage]" : "stage $index"}]
        set others [lsearch -all -inline -not -exact [dict get $cell inputs] $pin]
        if {$pin ni [dict get $cell inputs]} {
            error "$where: $name has no input $pin"
        }
        if {[lsort [dict keys $sides]] ne [lsort $others]} {
            error "$where: $name ties [lsort [dict keys $sides]] but has the other inputs [lsort $others]"
        }
        if {[catch {follows $stage} message]} {
            error "$where: $message"
        }
        if {[dict exists $stage stage] && ([dict get $stage stage] < 1 || [dict get $stage stage] >= [llength $stages])} {
            error "$where: the spare load must sit on the output of a stage before the last"
        }
    }
}

# VERILOG
proc path::tie {value} {
    return [expr {$value ? "1'b1" : "1'b0"}]
}

proc path::verilog {} {
    variable stages
    variable spares
    variable top
    set count [llength $stages]
    set wires {}
    for {set index 1} {$index < $count} {incr index} {
        lappend wires [net $index]
    }
    set lines [list "module $top (in, out);" "  input in;" "  output out;"]
    set body {}
    set index 0
    foreach stage $stages {
        incr index
        set pins [list ".[dict get $stage pin]([net [expr {$index - 1}]])"]
        dict for {pin value} [dict get $stage sides] {
            lappend pins ".$pin\([tie $value])"
        }
        lappend pins ".[output [dict get $stage cell]]([net $index])"
        lappend body "  [dict get $stage cell] [instance $index] ([join $pins {, }]);"
    }
    set number 0
    foreach spare $spares {
        incr number
        lappend wires spare${number}_y
        set pins [list ".[dict get $spare pin]([net [dict get $spare stage]])"]
        dict for {pin value} [dict get $spare sides] {
            lappend pins ".$pin\([tie $value])"
        }
        lappend pins ".[output [dict get $spare cell]](spare${number}_y)"
        lappend body "  [dict get $spare cell] spare$number ([join $pins {, }]);"
    }
    lappend lines "  wire [join $wires {, }];" {*}$body endmodule
    return "[join $lines \n]\n"
}

# SPICE
proc path::spice_line {name cell netlist connections} {
    set nodes {}
    foreach port [char::ports $netlist $cell] {
        if {[dict exists $connections $port]} {
            set value [dict get $connections $port]
            lappend nodes [expr {$value eq "1" ? "vdd" : $value}]
        } elseif {$port in {VPWR VPB VGND VNB}} {
            lappend nodes [char::node $port]
        } else {
            error "$cell in $netlist has a port $port that the chain does not connect"
        }
    }
    foreach port [dict keys $connections] {
        if {$port ni [char::ports $netlist $cell]} {
            error "$cell in $netlist has no port $port"
        }
    }
    return "x$name [join $nodes] $cell"
}

# Netlists maps each cell to its extracted netlist.
proc path::instances {netlists} {
    variable stages
    variable spares
    set lines {}
    set index 0
    foreach stage $stages {
        incr index
        set cell [dict get $stage cell]
        set connections [dict merge [dict get $stage sides] \
            [list [dict get $stage pin] [net [expr {$index - 1}]] [output $cell] [net $index]]]
        lappend lines [spice_line [instance $index] $cell [dict get $netlists $cell] $connections]
    }
    set number 0
    foreach spare $spares {
        incr number
        set cell [dict get $spare cell]
        set connections [dict merge [dict get $spare sides] \
            [list [dict get $spare pin] [net [dict get $spare stage]] [output $cell] spare${number}_y]]
        lappend lines [spice_line spare$number $cell [dict get $netlists $cell] $connections]
    }
    return [join $lines \n]
}

proc path::cell_names {} {
    variable stages
    variable spares
    set names {}
    foreach stage [concat $stages $spares] {
        lappend names [dict get $stage cell]
    }
    return [lsort -unique $names]
}

# Same combined models and process section as char::deck.
proc path::models {} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

proc path::deck {corner netlists} {
    variable root
    set includes {}
    foreach cell [cell_names] {
        lappend includes ".include [file normalize [dict get $netlists $cell]]"
    }
    return [char::fill [char::read_file [file join $root paths templates chain.sp]] [list \
        @CORNER@ [dict get $corner name] @MODELS@ [models] @PROCESS@ [dict get $corner process] \
        @INCLUDES@ [join $includes \n] @TEMP@ [dict get $corner temp] @VDD@ [dict get $corner vdd] \
        @INSTANCES@ [instances $netlists]]]
}

# DRIVER
# A wave is a list of time and share-of-swing pairs, with times in units of
# its own 20 to 80% time; it starts at share 0 and ends at share 1.
proc path::check_wave {wave} {
    if {[llength $wave] < 4 || [llength $wave] % 2} {
        error "a wave needs at least two time and share pairs, found '$wave'"
    }
    set last -Inf
    foreach {time share} $wave {
        if {![measure::finite $time] || ![measure::finite $share]} {
            error "wave point '$time $share' is not a pair of numbers"
        }
        if {$time <= $last} {
            error "wave times must rise, found $time after $last"
        }
        set last $time
    }
    if {[lindex $wave 1] != 0.0 || [lindex $wave end] != 1.0} {
        error "a wave must start at share 0 and end at share 1"
    }
}

# Times of the 20 and 80% crossings, the first of each.
proc path::crossings {wave} {
    set found {}
    foreach level {0.2 0.8} {
        set before_time {}
        foreach {time share} $wave {
            if {$before_time ne "" && $before_share < $level && $share >= $level} {
                lappend found [expr {$before_time + ($level - $before_share) * ($time - $before_time) / ($share - $before_share)}]
                break
            }
            set before_time $time
            set before_share $share
        }
    }
    if {[llength $found] != 2} {
        error "wave does not cross 20% and 80%"
    }
    return $found
}

# PWL points of the wave scaled to a 20 to 80% time of slew seconds, held at
# from until start. Returns the points and the time the swing ends.
proc path::driver {wave slew start from to} {
    check_wave $wave
    lassign [crossings $wave] low high
    set scale [expr {$slew / ($high - $low)}]
    set points [list 0 $from]
    set first [lindex $wave 0]
    foreach {time share} $wave {
        lappend points [expr {$start + ($time - $first) * $scale}] [expr {$from + $share * ($to - $from)}]
    }
    return [list $points [lindex $points end-1]]
}
