source [file join $root char characterise.tcl]

proc message_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# LOGIC
test logic-1 {functions evaluate in every state} -body {
    set found {}
    foreach state [logic::states {A B}] {
        lappend found [logic::evaluate "!(A&B)" $state] [logic::evaluate "!(A|B)" $state]
    }
    set found
} -result {1 1 1 0 1 0 0 0}

test logic-2 {a function with a foreign character fails} -body {
    message_of {logic::evaluate {!A; exit} {A 1}}
} -result {function '!A; exit' holds characters that are not Liberty operators}

test logic-3 {a function naming an unknown pin fails} -body {
    message_of {logic::evaluate "!(A&C)" {A 1 B 0}}
} -result {function '!(A&C)' names a pin that has no value in 'A 1 B 0'}

test logic-4 {nand2 arcs are negative unate with the other input high} -body {
    set found {}
    foreach arc [logic::arcs {inputs {A B} outputs {Y} function {Y "!(A&B)"}}] {
        lappend found [dict get $arc pin] [dict get $arc sense] [dict get $arc sides]
    }
    set found
} -result {A negative_unate {{B 1}} B negative_unate {{A 1}}}

test logic-5 {a positive arc is found as positive} -body {
    dict get [lindex [logic::arcs {inputs {A} outputs {X} function {X "A"}}] 0] sense
} -result positive_unate

test logic-6 {a non-unate arc fails} -body {
    message_of {logic::arcs {inputs {A B} outputs {Y} function {Y "A^B"}}}
} -result {arc A to Y is not unate, which the characteriser does not handle}

# SLOWEST SIDE STATE
test slowest-1 {the larger delay wins when it comes last} -body {
    logic::slowest {{B 1 C 0} 2.0e-9 {B 0 C 1} 3.5e-9}
} -result {B 0 C 1}

test slowest-2 {the larger delay wins when it comes first} -body {
    logic::slowest {{B 0 C 1} 3.5e-9 {B 1 C 0} 2.0e-9}
} -result {B 0 C 1}

test slowest-3 {no side state fails} -body {
    message_of {logic::slowest {}}
} -result {no side state to choose from}

test slowest-4 {a garbled delay fails} -body {
    message_of {logic::slowest {{B 1} 2.0e-9 {B 0} {}}}
} -result {delay '' of side state 'B 0' is not a number}

# MEASURES
test measure-1 {a missing measure names the cell, corner and arc} -body {
    message_of {measure::number {delay 1e-10} slew "rrsrc__inv_1 at tt_025C_1v80, arc A to Y fall"}
} -result {rrsrc__inv_1 at tt_025C_1v80, arc A to Y fall: measure 'slew' is missing}

test measure-2 {an empty measure from ngspice fails and is never a zero} -body {
    set record [measure::one [read_case point_garbled.txt] POINT "rrsrc__inv_1 at tt_025C_1v80, arc A to Y rise"]
    list [message_of {measure::number $record slew "rrsrc__inv_1 at tt_025C_1v80, arc A to Y rise"}] \
        [measure::number $record delay "rrsrc__inv_1 at tt_025C_1v80, arc A to Y rise"]
} -result {{rrsrc__inv_1 at tt_025C_1v80, arc A to Y rise: measure 'slew' is garbled: ''} 1.65164E-10}

test measure-3 {a nan measure fails} -body {
    message_of {measure::number {delay nan} delay "rrsrc__nor2_1 at ss_025C_0v30, arc B to Y rise"}
} -result {rrsrc__nor2_1 at ss_025C_0v30, arc B to Y rise: measure 'delay' is garbled: 'nan'}

test measure-4 {a missing record fails} -body {
    message_of {measure::one "ngspice 3 -> op\n" LEVEL "rrsrc__inv_1 at tt_025C_0v30, state A"}
} -result {rrsrc__inv_1 at tt_025C_0v30, state A: expected one LEVEL record from ngspice, found 0}

test measure-5 {a record with a field that has no value fails} -body {
    message_of {measure::records "POINT delay=1 slew" POINT}
} -result {cannot read field 'slew' of record: POINT delay=1 slew}

# CORNERS
test corners-1 {the four corners of the locked limits have grids} -body {
    set found {}
    foreach corner [corners::read_limits [file join $root signoff rrsrc.limits.toml]] {
        set full [corners::get [file join $root signoff rrsrc.limits.toml] [dict get $corner name]]
        lappend found [dict get $full name] [llength [dict get $full slews]] [llength [dict get $full loads]]
    }
    set found
} -result {tt_025C_1v80 5 5 ss_100C_1v60 5 5 tt_025C_0v30 5 5 ss_025C_0v30 5 5}

test corners-2 {a garbled value fails with its line} -body {
    message_of {corners::read_limits [file join $root tests cases corners_garbled.toml]}
} -match glob -result {*corners_garbled.toml:6: vdd has an unread value '1.8.0'}

test corners-3 {a corner without vdd fails} -body {
    message_of {corners::read_limits [file join $root tests cases corners_no_vdd.toml]}
} -match glob -result {*: a corner has no vdd}

test corners-4 {an unknown corner fails} -body {
    message_of {corners::get [file join $root signoff rrsrc.limits.toml] nokit_corner}
} -match glob -result {no corner named 'nokit_corner' in *}

test corners-5 {a missing limits file fails} -body {
    message_of {corners::read_limits [file join $root tests cases no_such_limits.toml]}
} -match glob -result {limits file * cannot be read}

# ENERGY
# Hand figures: 20 fC drawn at 1.8 V is 36 fJ. Leakage of 1 nA before and
# 2 nA after the 1 ns crossing of a 3 ns window is 5 aC, or 0.009 fJ. A
# 2 fF load charged to 1.8 V takes 6.48 fJ, which leaves 29.51 fJ.
test energy-1 {a rising output has the load's CV2 taken out} -body {
    set point {cross 1e-9 stop 3e-9 charge -2e-14 out_rising 1}
    format %.6f [char::energy $point 1.8 0.002 1e-9 2e-9]
} -result [format %.6f [expr {(2e-14 * 1.8 - 1.8 * 5e-18 - 0.002e-12 * 1.8 * 1.8) * 1e12}]]

test energy-2 {a falling output keeps the drawn charge less leakage} -body {
    set point {cross 1e-9 stop 3e-9 charge -2e-14 out_rising 0}
    format %.6f [char::energy $point 1.8 0.002 1e-9 2e-9]
} -result [format %.6f [expr {(2e-14 * 1.8 - 1.8 * 5e-18) * 1e12}]]

test energy-3 {the hand figure of energy-1 is 0.02951 pJ} -body {
    format %.5f [char::energy {cross 1e-9 stop 3e-9 charge -2e-14 out_rising 1} 1.8 0.002 1e-9 2e-9]
} -result 0.02951

# LARGEST STEP
test step-1 {a window a thousand times a tenth of the ramp sets the step} -body {
    format %.4g [char::largest_step 1e-6 1e-6]
} -result 1e-09

test step-2 {a ramp just under ten times the window's step sets it, one just over does not} -body {
    list [format %.4g [char::largest_step 1e-6 0.99e-8]] [format %.4g [char::largest_step 1e-6 1.01e-8]]
} -result {9.9e-10 1e-09}

test step-3 {the faster of ramp and output edge sets the step, in either order} -body {
    list [format %.4g [char::largest_step 1e-3 5e-9 4e-9]] [format %.4g [char::largest_step 1e-3 4e-9 5e-9]]
} -result {4e-10 4e-10}

test step-4 {a missing, garbled, zero or negative time fails} -body {
    lmap arguments {{"" 1e-9} {1e-6 x} {1e-6 0} {1e-6 1e-9 -1e-9}} {message_of [list char::largest_step {*}$arguments]}
} -result {{largest step: '' is not a positive time} {largest step: 'x' is not a positive time} {largest step: '0' is not a positive time} {largest step: '-1e-9' is not a positive time}}

# A point against a stand-in for ngspice: each run answers with the output
# edge that the script gives for its step, and the steps are kept.
proc point_steps {edge_script {finals {0.3}}} {
    set child [interp create]
    $child eval [list set root $::root]
    $child eval {
        foreach file {corners cells logic measure spice} {
            source [file join $root char $file.tcl]
        }
        source [file join $root char characterise.tcl]
    }
    $child eval [list set edge_script $edge_script]
    $child eval [list set finals $finals]
    $child eval {
        set steps {}
        proc spice::command {session text} {
            global steps edge_script finals
            if {![regexp {\ntran (\S+) } $text -> step]} {
                return ""
            }
            lappend steps $step
            set final [lindex $finals [expr {min([llength $steps], [llength $finals]) - 1}]]
            set edge [expr $edge_script]
            return "POINT delay=1e-7 slew=$edge cross=2e-7 charge=-1e-15 inputcharge=1e-16 final=$final\n"
        }
        set cell {name rrsrc__inv_1 inputs A outputs Y function {Y "!A"}}
        set corner {name tt_025C_0v30 vdd 0.30 settle 3e6}
        set arc {pin A output Y sense negative_unate sides {{}}}
    }
    set status [catch {$child eval {char::point session $cell $corner $arc {} 0 100 0.0005}} result]
    set steps [$child eval {set steps}]
    interp delete $child
    if {$status} {
        error $result
    }
    return [list [lmap step $steps {format %.4g $step}] [format %.4g [dict get $result step]]]
}

test point-step-1 {an output edge faster than ten steps runs again at a tenth of four fifths of it} -body {
    point_steps {46.5e-9}
} -result {{1.667e-08 3.72e-09} 3.72e-09}

test point-step-2 {an output edge of ten steps or more runs once} -body {
    list [point_steps {1e-6}] [point_steps {166.7e-9}]
} -result {{1.667e-08 1.667e-08} {1.667e-08 1.667e-08}}

test point-step-3 {an edge that stays under ten steps fails after three finer runs} -body {
    message_of {point_steps {5 * $step}}
} -result {rrsrc__inv_1 at tt_025C_0v30, arc A to Y rise, slew 100 ns, load 0.0005 pF: the step is still coarser than a tenth of the output edge after 3 finer runs}

test point-step-4 {an unsettled run runs again four times longer with its step} -body {
    point_steps {1e-6} {0.1 0.3}
} -result {{1.667e-08 1.667e-08} 1.667e-08}

# TEMPLATES
test fill-1 {a placeholder left unfilled fails} -body {
    message_of {char::fill "tran @STEP@ @STOP@" {@STEP@ 1e-12}}
} -result {template leaves @STOP@ unfilled}

test cell-1 {an unknown cell fails} -body {
    message_of {cells::get nokit__inv_1}
} -result {no cell named 'nokit__inv_1' to characterise}

test agree-1 {results with the same settings agree} -body {
    measure::agree {{samples 100 seed 1} {samples 100 seed 1}} {samples seed}
} -result {}

test agree-2 {a setting that differs is refused, whichever result comes first} -body {
    list [catch {measure::agree {{samples 100 seed 1} {samples 50 seed 1}} {samples seed}} first] $first \
        [catch {measure::agree {{samples 50 seed 1} {samples 100 seed 1}} {samples seed}} second] $second
} -result {1 {results differ in samples: 100 and 50} 1 {results differ in samples: 50 and 100}}

test limits-default-1 {target cells take the target limits, source and kit cells the source limits} -body {
    lmap name {rr12t__inv_1 rrsrc__inv_1 sky130_fd_sc_hd__inv_1} {file tail [char::default_limits $name]}
} -result {rr12t.limits.toml rrsrc.limits.toml rrsrc.limits.toml}

# WIRE RESISTORS
test char-floored-1 {a resistor just under 1 ohm is raised to it, one at or above it is kept} -setup {
    set folder [file join $::root build test char_floored]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root tests cases char_wires.spice] $folder
} -body {
    set copy [char::floored [file join $folder char_wires.spice]]
    set values {}
    foreach line [split [char::read_file $copy] \n] {
        if {[string match R* $line]} {
            lappend values [lindex $line 3]
        }
    }
    list [file tail $copy] $values
} -result {char_wires.floored.spice {1 1 1.001 1}}

test char-floored-2 {a netlist without a resistor under 1 ohm is used as it is} -body {
    expr {[char::floored [file join $::root tests cases growth_c.spice]] eq [file join $::root tests cases growth_c.spice]}
} -result 1

test char-floored-3 {a missing netlist cannot be read} -body {
    char::floored [file join $::root tests cases no_such.spice]
} -returnCodes error -match glob -result {*no_such.spice*}

# CELL WITH NO INPUTS
# The case is a tie cell drawn by hand from the two devices, not the
# library's conb_1. Its one state needs one operating point and no transient.
test char-tie-1 {a tie cell gets its static levels and leakage, and no arcs or pin capacitance} -setup {
    set folder [file join $::root build test char_tie]
    file delete -force $folder
    file mkdir $folder
} -body {
    set result [file join $folder rrsrc__conb_1.tcl]
    exec [info nameofexecutable] [file join $::root char characterise.tcl] rrsrc__conb_1 tt_025C_0v30 \
        [file join $::root tests cases char_conb.spice] $result 2>@1
    source $result
    set levels [dict get $figures levels]
    list [dict get $figures functional] [llength $levels] [dict get [lindex $levels 0] state] \
        [measure::finite [dict get [lindex $levels 0] leakage]] [dict get $figures arcs] [dict get $figures capacitance]
} -result {1 1 {} 1 {} {}}

# Faults of the level check on the resistor tie cell at 0.30 V, with HI and
# LO at the given shares of the supply. No models are loaded.
proc char_tie_faults {high low} {
    set folder [file join $::root build test char_tie]
    file mkdir $folder
    set netlist [file join $folder divider.spice]
    char::write_file $netlist [char::fill [read_case char_conb_divider.spice] [list \
        @HI_UP@ [expr {1e6 * (1 - $high)}] @HI_DOWN@ [expr {1e6 * $high}] \
        @LO_UP@ [expr {1e6 * (1 - $low)}] @LO_DOWN@ [expr {1e6 * $low}]]]
    set cell [dict merge [cells::get rrsrc__conb_1] {name rrsrc__conb_1}]
    set corner [corners::get [file join $::root signoff rrsrc.limits.toml] tt_025C_0v30]
    set deck [file join $folder divider.sp]
    char::write_file $deck [regsub -line {^\.lib .*$} [char::deck $cell $corner $netlist] "* no models"]
    set session [spice::start $deck [file join $folder divider.log]]
    set status [catch {char::levels $session $cell $corner} found]
    spice::stop $session
    if {$status} {
        error $found
    }
    return [lindex $found 1]
}

test char-tie-2 {a tie cell output just past 10% of the supply from its rail is a fault, and just within is not} -body {
    list [char_tie_faults 0.899 0.05] [char_tie_faults 0.95 0.101] [char_tie_faults 0.901 0.099]
} -result {{{HI = 0.2697 V in state , expected 0.3 V}} {{LO = 0.0303 V in state , expected 0.0 V}} {}}
