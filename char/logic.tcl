# Boolean side of characterisation: states, arcs and the slowest side state.

namespace eval logic {}

proc logic::evaluate {function state} {
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $function]} {
        error "function '$function' holds characters that are not Liberty operators"
    }
    set text $function
    foreach pin [lsort -decreasing -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} [dict keys $state]] {
        set text [regsub -all "\\m$pin\\M" $text [dict get $state $pin]]
    }
    if {[regexp {[A-Za-z_]} $text]} {
        error "function '$function' names a pin that has no value in '$state'"
    }
    set text [string map {& && | ||} $text]
    return [expr "($text) ? 1 : 0"]
}

proc logic::states {inputs} {
    set states {{}}
    foreach pin $inputs {
        set grown {}
        foreach state $states {
            lappend grown [dict merge $state [list $pin 0]] [dict merge $state [list $pin 1]]
        }
        set states $grown
    }
    return $states
}

proc logic::when {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Each arc: input pin, output, sense and the side states that let it switch.
proc logic::arcs {cell} {
    set inputs [dict get $cell inputs]
    set arcs {}
    foreach {output function} [dict get $cell function] {
        foreach pin $inputs {
            set others [lsearch -all -inline -not -exact $inputs $pin]
            set senses {}
            set sides {}
            foreach side [states $others] {
                set low [evaluate $function [dict merge $side [list $pin 0]]]
                set high [evaluate $function [dict merge $side [list $pin 1]]]
                if {$low == $high} {
                    continue
                }
                lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
                lappend sides $side
            }
            set senses [lsort -unique $senses]
            if {![llength $senses]} {
                continue
            }
            if {[llength $senses] > 1} {
                error "arc $pin to $output is not unate, which the characteriser does not handle"
            }
            lappend arcs [dict create pin $pin output $output sense [lindex $senses 0] sides $sides]
        }
    }
    return $arcs
}

# Pairs of side state and delay; the largest delay wins, the first on a tie.
proc logic::slowest {pairs} {
    if {![llength $pairs]} {
        error "no side state to choose from"
    }
    set best {}
    set worst -Inf
    foreach {side delay} $pairs {
        if {![string is double -strict $delay]} {
            error "delay '$delay' of side state '$side' is not a number"
        }
        if {$delay > $worst} {
            set worst $delay
            set best $side
        }
    }
    return $best
}
