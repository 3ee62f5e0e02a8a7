# Both sizing/run.tcl and vddmin/mc.tcl source this file after
# char/characterise.tcl. It sources nothing, so neither needs the other.
namespace eval sizing {}

proc sizing::models {} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

proc sizing::alter {session lines} {
    set text [spice::command $session [join $lines \n]]
    if {[regexp -nocase -line {^.*error.*$} $text line]} {
        error "ngspice did not take '[join $lines {; }]': $line"
    }
}

# RATIO BENCH
# The bench holds every logic cell. The others are stood in by two
# resistors, so that a mismatch draw reparses only the cell under study.
proc sizing::stub {name} {
    set spec [cells::get $name]
    return [join [list ".subckt $name [join [dict get $spec inputs]] VGND VNB VPB VPWR Y" \
        "rup Y VPWR 1e9" "rdown Y VGND 1e9" ".ends $name"] \n]
}

# Library and short name. The bench names its vectors by the short name
# (inv_1_low_ratios).
proc sizing::prefix {cell} {
    if {![regexp {^([[:alnum:]]+)__(\w+)$} $cell -> library short]} {
        error "cell '$cell' has no library prefix"
    }
    return [list $library $short]
}

# Bench body, control lines and state tags. The supply is the study's
# unless given.
proc sizing::bench {path cell {supply {}}} {
    if {$supply eq ""} {
        set supply $sizing::supply
    }
    if {![file readable $path]} {
        error "ratio bench $path cannot be read"
    }
    set lines [split [char::read_file $path] \n]
    set open [lsearch -exact $lines .control]
    set close [lsearch -exact $lines .endc]
    if {$open < 0 || $close < $open} {
        error "ratio bench $path has no .control block"
    }
    if {![regexp -line "^x\\S+ .* $cell\$" [join [lrange $lines 0 $open-1] \n]]} {
        error "ratio bench $path has no instance of $cell"
    }
    set short [lindex [prefix $cell] 1]
    set tags {}
    foreach line [lrange $lines $open $close] {
        if {[regexp "^let ${short}_(low|high)_ratios\\\[\\d+\\\] = (\\w+)$" $line -> level tag]} {
            dict lappend tags $level $tag
        }
    }
    foreach level {low high} {
        if {![dict exists $tags $level]} {
            error "ratio bench $path gives no $level-level ratio of $cell"
        }
    }
    # Only the lines that define or print this cell's ratios; the others
    # cost a tenth of a second a sample.
    set names [concat {*}[dict values $tags]]
    set control {}
    foreach line [lrange $lines $open+1 $close-1] {
        if {![regexp {^(?:let|echo) (\w+)(?:\[\d+\])? = } $line -> name] || $name in $names} {
            lappend control $line
        }
    }
    set body [string map [list {{vdd}} $supply] [join [lrange $lines 0 $open-1] \n]]
    return [dict create body $body control $control tags $tags]
}

# The section is a process corner or its mismatch section (tt or tt_mm).
# The temperature is the study's unless given.
proc sizing::bench_deck {cell section netlist bench {temp {}}} {
    if {$temp eq ""} {
        set temp $sizing::temp
    }
    # milliohm wires of an RC netlist raised as the characteriser does
    set netlist [char::floored $netlist]
    set lines [list "* ratio bench of $cell at $section, written by sizing/bench.tcl" \
        ".lib [models] $section" ".option gmin=1e-15" ".temp $temp" ".include [file normalize $netlist]"]
    foreach other [cells::names [lindex [prefix $cell] 0]] {
        if {$other ne $cell} {
            lappend lines [stub $other]
        }
    }
    return [join [concat $lines [list [dict get $bench body] .end]] \n]\n
}

proc sizing::ratios {session bench context} {
    set text [spice::command $session [join [concat [dict get $bench control] {{destroy all}}] \n]]
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    set found {}
    dict for {level tags} [dict get $bench tags] {
        foreach tag $tags {
            dict set found $level $tag [measure::number $values $tag $context]
        }
    }
    return $found
}

# MISMATCH SPREAD
# Worst state of each level
proc sizing::lowest {ratios} {
    set found {}
    dict for {level states} $ratios {
        set worst {}
        dict for {tag value} $states {
            if {$worst eq "" || $value < [lindex $worst 1]} {
                set worst [list $tag $value]
            }
        }
        dict set found $level [dict create state [lindex $worst 0] ratio [lindex $worst 1]]
    }
    return $found
}

# Failures and margin in sigma
proc sizing::spread {drawn rule} {
    set count [llength $drawn]
    if {$count < 2} {
        error "a margin in sigma needs at least two samples, not $count"
    }
    set failures 0
    set least {}
    foreach sample $drawn {
        set failed 0
        dict for {level states} $sample {
            dict for {tag value} $states {
                if {$value < $rule} {
                    set failed 1
                }
                if {$least eq "" || $value < [dict get $least ratio]} {
                    set least [dict create state $tag level $level ratio $value]
                }
            }
        }
        incr failures $failed
    }
    set margin {}
    dict for {level states} [lindex $drawn 0] {
        foreach tag [dict keys $states] {
            set logs {}
            foreach sample $drawn {
                set value [dict get $sample $level $tag]
                if {$value <= 0} {
                    error "state $tag has a ratio of $value, which has no logarithm"
                }
                lappend logs [expr {log10($value)}]
            }
            set mean [expr {[tcl::mathop::+ {*}$logs] / $count}]
            set squares 0.0
            foreach value $logs {
                set squares [expr {$squares + ($value - $mean) ** 2}]
            }
            set deviation [expr {sqrt($squares / ($count - 1))}]
            if {$deviation == 0} {
                error "every sample gives the same $level-level ratio in state $tag, so the samples do not differ"
            }
            set sigma [expr {($mean - log10($rule)) / $deviation}]
            if {$margin eq "" || $sigma < [dict get $margin sigma]} {
                set margin [dict create state $tag level $level sigma $sigma deviation $deviation]
            }
        }
    }
    return [dict create failures $failures least $least margin $margin]
}
