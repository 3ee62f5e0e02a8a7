# Usage: tclsh char/characterise.tcl CELL CORNER NETLIST RESULT ?LIMITS?
# Writes the cell's figures at one corner as a Tcl dict; times in ns,
# loads and capacitance in pF, energy in pJ, leakage in nW.

set here [file dirname [file normalize [info script]]]
foreach file {corners cells logic measure spice} {
    source [file join $here $file.tcl]
}

namespace eval char {
    variable root [file dirname $here]
    variable retries 3
    variable resistor_floor 1   ;# ohm
    variable steps_per_edge 10
    variable steps_per_window 1000
}

proc char::fill {template values} {
    set text [string map $values $template]
    if {[regexp {@[A-Z_]+@} $text unfilled]} {
        error "template leaves $unfilled unfilled"
    }
    return $text
}

proc char::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc char::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc char::ports {netlist cell} {
    foreach line [split [read_file $netlist] \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "$netlist has no subcircuit $cell"
}

proc char::node {port} {
    switch -- $port {
        VPWR - VPB {return vdd}
        VGND - VNB {return 0}
        default {return $port}
    }
}

# WIRE RESISTORS
# Magic's RC extraction writes some wire resistors of a few milliohms. Their
# conductance rounds the solved supply current by about 0.1 pA, which is the
# whole leakage of a cell at 0.30 V, so the deck takes a copy of the netlist
# with every resistor below 1 ohm raised to 1 ohm. That moves no node by more
# than a nanovolt and no delay by more than a femtosecond.
proc char::floored {netlist} {
    variable resistor_floor
    set text [read_file $netlist]
    set lines {}
    set raised 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^(r\S*\s+\S+\s+\S+\s+)(\S+)\s*$} $line -> head value]
                && [string is double -strict $value] && $value < $resistor_floor} {
            set line "$head$resistor_floor"
            incr raised
        }
        lappend lines $line
    }
    if {!$raised} {
        return $netlist
    }
    set copy "[file rootname $netlist].floored.spice"
    set temporary "$copy.[pid]"
    set channel [open $temporary w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $temporary $copy
    return $copy
}

proc char::deck {cell corner netlist} {
    variable root
    set netlist [floored $netlist]
    set sources {}
    foreach pin [dict get $cell inputs] {
        lappend sources "v$pin $pin 0 pwl(0 0 1 0)"
    }
    set loads {}
    foreach pin [dict get $cell outputs] {
        lappend loads "cload_$pin $pin 0 1e-15"
    }
    set nodes {}
    foreach port [ports $netlist [dict get $cell name]] {
        lappend nodes [node $port]
    }
    return [fill [read_file [file join $root char templates cell.sp]] [list \
        @CELL@ [dict get $cell name] @CORNER@ [dict get $corner name] \
        @MODELS@ [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        @PROCESS@ [dict get $corner process] @NETLIST@ [file normalize $netlist] \
        @TEMP@ [dict get $corner temp] @VDD@ [dict get $corner vdd] \
        @SOURCES@ [join $sources \n] @PORTS@ [join $nodes] @LOADS@ [join $loads \n]]]
}

proc char::hold {session cell vdd state} {
    set lines {}
    dict for {pin value} $state {
        set level [expr {$value ? $vdd : 0}]
        lappend lines "alter @v$pin\[pwl\] = \[ 0 $level 1 $level \]"
    }
    spice::command $session [join $lines \n]
}

# STATIC LEVELS AND LEAKAGE
proc char::levels {session cell corner} {
    set vdd [dict get $corner vdd]
    set context "[dict get $cell name] at [dict get $corner name]"
    set results {}
    set faults {}
    foreach state [logic::states [dict get $cell inputs]] {
        hold $session $cell $vdd $state
        set fields {}
        foreach output [dict get $cell outputs] {
            append fields " $output=\$&v($output)"
        }
        set text [spice::command $session "op\necho LEVEL supply=\$&i(vdd)$fields\ndestroy all"]
        set record [measure::one $text LEVEL "$context, state [logic::when $state]"]
        set current [measure::number $record supply "$context, state [logic::when $state]"]
        foreach {output function} [dict get $cell function] {
            set level [measure::number $record $output "$context, state [logic::when $state]"]
            set expected [logic::evaluate $function $state]
            set target [expr {$expected ? $vdd : 0.0}]
            if {abs($level - $target) > 0.1 * $vdd} {
                lappend faults "$output = [format %.4g $level] V in state [logic::when $state], expected $target V"
            }
        }
        lappend results [dict create state $state supply [expr {-$current}] \
            leakage [expr {-$current * $vdd * 1e9}]]
    }
    return [list $results $faults]
}

# TRANSITIONS
proc char::edge_words {rising} {
    return [expr {$rising ? "rise" : "fall"}]
}

# The largest step is a tenth of the faster of the input ramp and the output's
# 20% to 80% edge, and at most a thousandth of the run window. At 0.30 V the
# settle allowance makes the window up to 700 times the fastest edge.
proc char::largest_step {window ramp {edge ""}} {
    variable steps_per_edge
    variable steps_per_window
    set spans [list $ramp]
    if {$edge ne ""} {
        lappend spans $edge
    }
    foreach value [list $window {*}$spans] {
        if {![string is double -strict $value] || $value <= 0} {
            error "largest step: '$value' is not a positive time"
        }
    }
    set step [expr {$window / $steps_per_window}]
    foreach span $spans {
        set step [expr {min($step, $span / $steps_per_edge)}]
    }
    return $step
}

proc char::point {session cell corner arc side rising slew load} {
    variable root
    variable retries
    set vdd [dict get $corner vdd]
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set positive [expr {[dict get $arc sense] eq "positive_unate"}]
    set out_rising [expr {$positive ? $rising : !$rising}]
    set context "[dict get $cell name] at [dict get $corner name], arc $pin to $output [edge_words $out_rising], slew $slew ns, load $load pF"

    hold $session $cell $vdd $side
    set full [expr {$slew * 1e-9 / 0.6}]
    set start [expr {$full / 10.0}]
    set stop [expr {$start + $full + [dict get $corner settle] * 1e-9 * ($load + 0.01)}]
    set from [expr {$rising ? 0 : $vdd}]
    set to [expr {$rising ? $vdd : 0}]
    set template [read_file [file join $root char templates point.sp]]

    # The output edge is known only after a run. A run whose step is coarser
    # than that edge allows runs again, aimed a fifth under the measured edge,
    # since a coarse run measures an edge slow.
    set edge ""
    set longer 0
    set finer 0
    while 1 {
        set step [largest_step $stop $full $edge]
        set text [spice::command $session [fill $template [list \
            @PIN@ $pin @OUT@ $output @FROM@ $from @TO@ $to \
            @START@ $start @END@ [expr {$start + $full}] @LOAD@ [expr {$load * 1e-12}] \
            @STEP@ $step @STOP@ $stop @LAST@ [expr {$stop * 0.9999}] @HALF@ [expr {$vdd / 2.0}] \
            @IN_EDGE@ [edge_words $rising] @OUT_EDGE@ [edge_words $out_rising] \
            @SLEW_FROM@ [expr {$vdd * ($out_rising ? 0.2 : 0.8)}] \
            @SLEW_TO@ [expr {$vdd * ($out_rising ? 0.8 : 0.2)}]]]]
        set record [measure::one $text POINT $context]
        set final [measure::number $record final $context]

        # Settled means within 10% of the rail, as in the static level check.
        if {abs($final - ($out_rising ? $vdd : 0.0)) > 0.1 * $vdd} {
            if {$longer == $retries} {
                error "$context: output at [format %.4g $final] V has not settled after $retries longer runs"
            }
            incr longer
            set stop [expr {$stop * 4.0}]
            continue
        }
        set measured [measure::number $record slew $context]
        if {$step <= [largest_step $stop $full $measured]} {
            break
        }
        if {$finer == $retries} {
            error "$context: the step is still coarser than a tenth of the output edge after $retries finer runs"
        }
        incr finer
        set edge [expr {$measured * 0.8}]
    }

    set result [dict create stop $stop step $step out_rising $out_rising]
    foreach key {delay slew cross charge inputcharge} {
        dict set result $key [measure::number $record $key $context]
    }
    return $result
}

# Energy drawn from the supply beyond leakage and beyond charging the load.
proc char::energy {point vdd load leak_before leak_after} {
    set cross [dict get $point cross]
    set stop [dict get $point stop]
    set drawn [expr {-[dict get $point charge] * $vdd}]
    set leaked [expr {$vdd * ($leak_before * $cross + $leak_after * ($stop - $cross))}]
    set loaded [expr {[dict get $point out_rising] ? $load * 1e-12 * $vdd * $vdd : 0.0}]
    return [expr {($drawn - $leaked - $loaded) * 1e12}]
}

proc char::supply_of {levels state} {
    foreach entry $levels {
        if {[dict get $entry state] eq $state} {
            return [dict get $entry supply]
        }
    }
    error "no static level for state $state"
}

proc char::ordered {state inputs} {
    set ordered {}
    foreach pin $inputs {
        if {[dict exists $state $pin]} {
            dict set ordered $pin [dict get $state $pin]
        }
    }
    return $ordered
}

proc char::timing {session cell corner levels} {
    set vdd [dict get $corner vdd]
    set slews [dict get $corner slews]
    set loads [dict get $corner loads]
    set inputs [dict get $cell inputs]
    set middle_slew [lindex $slews 2]
    set middle_load [lindex $loads 2]
    set arcs {}
    foreach arc [logic::arcs $cell] {
        set pin [dict get $arc pin]
        foreach rising {1 0} {
            set pairs {}
            foreach side [dict get $arc sides] {
                if {[llength [dict get $arc sides]] == 1} {
                    lappend pairs $side 0
                    break
                }
                set probe [point $session $cell $corner $arc $side $rising $middle_slew $middle_load]
                lappend pairs $side [dict get $probe delay]
            }
            set side [logic::slowest $pairs]
            set before [char::supply_of $levels [ordered [dict merge $side [list $pin [expr {!$rising}]]] $inputs]]
            set after [char::supply_of $levels [ordered [dict merge $side [list $pin $rising]] $inputs]]
            set delays {}
            set transitions {}
            set energies {}
            foreach slew $slews {
                set delay_row {}
                set transition_row {}
                set energy_row {}
                foreach load $loads {
                    set found [point $session $cell $corner $arc $side $rising $slew $load]
                    lappend delay_row [expr {[dict get $found delay] * 1e9}]
                    lappend transition_row [expr {[dict get $found slew] * 1e9}]
                    lappend energy_row [energy $found $vdd $load $before $after]
                    set out_rising [dict get $found out_rising]
                }
                lappend delays $delay_row
                lappend transitions $transition_row
                lappend energies $energy_row
            }
            lappend arcs [dict create pin $pin output [dict get $arc output] sense [dict get $arc sense] \
                out_rising $out_rising side $side delay $delays transition $transitions energy $energies]
        }
    }
    return $arcs
}

# Pin capacitance as charge over swing, at the middle slew and the lightest load.
proc char::capacitance {session cell corner} {
    set vdd [dict get $corner vdd]
    set found {}
    foreach arc [logic::arcs $cell] {
        set pin [dict get $arc pin]
        if {[dict exists $found $pin]} {
            continue
        }
        set side [lindex [dict get $arc sides] 0]
        set values {}
        foreach rising {1 0} {
            set result [point $session $cell $corner $arc $side $rising [lindex [dict get $corner slews] 2] [lindex [dict get $corner loads] 0]]
            dict set values [edge_words $rising] [expr {abs([dict get $result inputcharge]) / $vdd * 1e12}]
        }
        dict set found $pin $values
    }
    return $found
}

# A target cell takes the target library's limits; source and kit cells the
# source library's, since the kit is characterised beside the source cells.
proc char::default_limits {name} {
    variable root
    set library [lindex [split [string map {__ " "} $name]] 0]
    if {$library ne "rr12t"} {
        set library rrsrc
    }
    return [file join $root signoff $library.limits.toml]
}

proc char::main {argv} {
    variable root
    lassign $argv name corner_name netlist result limits
    if {$result eq ""} {
        error "usage: tclsh char/characterise.tcl CELL CORNER NETLIST RESULT ?LIMITS?"
    }
    if {$limits eq ""} {
        set limits [default_limits $name]
    }
    set cell [dict merge [cells::get $name] [list name $name]]
    set corner [corners::get $limits $corner_name]
    if {![file readable $netlist]} {
        error "$name at $corner_name: netlist $netlist cannot be read"
    }
    set work "[file rootname $result].work"
    file mkdir $work
    set deck [file join $work deck.sp]
    set channel [open $deck w]
    puts -nonewline $channel [deck $cell $corner $netlist]
    close $channel

    set started [clock milliseconds]
    set session [spice::start $deck [file join $work ngspice.log]]
    set status [catch {
        lassign [levels $session $cell $corner] levels faults
        set figures [dict create cell $name corner $corner_name vdd [dict get $corner vdd] \
            slews [dict get $corner slews] loads [dict get $corner loads] levels $levels]
        if {[llength $faults]} {
            dict set figures functional 0
            dict set figures faults $faults
        } else {
            dict set figures functional 1
            dict set figures capacitance [capacitance $session $cell $corner]
            dict set figures arcs [timing $session $cell $corner $levels]
        }
    } message options]
    spice::stop $session
    if {$status} {
        return -options $options $message
    }

    # A project cell that does not swing is a design error; a kit cell's is a result.
    if {![dict get $figures functional] && [dict get $cell owner] eq "project"} {
        error "$name is not functional at $corner_name: [join [dict get $figures faults] {; }]"
    }
    puts "$name at $corner_name: [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    set channel [open $result w]
    puts $channel "# Written by char/characterise.tcl."
    puts $channel [list set figures $figures]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
