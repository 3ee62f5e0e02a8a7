namespace eval netlist {
    variable unsupported {assign reg supply0 supply1 tri wand wor always initial parameter localparam
        defparam generate genvar function task specify integer primitive}
}

# A design is a dict of ports (bit name to {direction net}) and instances
# (name to {master MASTER pins {PIN NET ...}}). read gives one from
# structural Verilog, and check_block.tcl builds one from the final database.
proc netlist::read {path} {
    if {![file readable $path]} {
        error "netlist $path cannot be read"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return [parse $text [file tail $path]]
}

# TOKENS
# Each token is {text line}. Comments become blanks with their newlines kept,
# so line numbers stay true.
proc netlist::tokens {text source} {
    while {[regexp -indices {/\*.*?\*/} $text span]} {
        lassign $span first last
        set comment [string range $text $first $last]
        set kept [regsub -all {[^\n]} $comment { }]
        set text [string replace $text $first $last $kept]
    }
    if {[string first /* $text] >= 0} {
        error "$source: a block comment is not closed"
    }
    set tokens {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {//.*$} $line {} line
        foreach word [regexp -all -inline {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+|[()\[\]:;,.]|\S} $line] {
            if {![regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+|[()\[\]:;,.])$} $word]} {
                error "$source line $number: cannot parse '$word'"
            }
            lappend tokens [list $word $number]
        }
    }
    return $tokens
}

# PARSER
# The subset written by hand for a flat structural netlist: one module with a
# port list, input, output, inout and wire declarations with an optional
# [msb:lsb] range, and instances with named connections only.
proc netlist::parse {text {source netlist}} {
    variable unsupported
    set state [dict create tokens [tokens $text $source] at 0 source $source]

    expect state module
    set name [identifier state]
    set header {}
    expect state (
    if {[peek state] ne ")"} {
        lappend header [identifier state]
        while {[peek state] eq ","} {
            expect state ,
            lappend header [identifier state]
        }
    }
    expect state )
    expect state \;

    set widths {}
    set directions {}
    set instances {}
    while 1 {
        set word [peek state]
        if {$word eq ""} {
            fail state "the module ends without endmodule"
        }
        if {$word eq "endmodule"} {
            expect state endmodule
            break
        }
        if {$word in {input output inout wire}} {
            expect state $word
            set range [range state]
            set names [list [identifier state]]
            while {[peek state] eq ","} {
                expect state ,
                lappend names [identifier state]
            }
            expect state \;
            foreach net $names {
                if {[dict exists $widths $net] && [dict get $widths $net] ne $range} {
                    fail state "$net is declared twice with different ranges"
                }
                dict set widths $net $range
                if {$word ne "wire"} {
                    if {[dict exists $directions $net]} {
                        fail state "$net is given two directions"
                    }
                    dict set directions $net $word
                }
            }
            continue
        }
        if {$word in $unsupported} {
            fail state "cannot parse '$word'"
        }

        set master [identifier state]
        set instance [identifier state]
        if {[dict exists $instances $instance]} {
            fail state "instance $instance appears twice"
        }
        expect state (
        set pins {}
        if {[peek state] ne ")"} {
            while 1 {
                if {[peek state] ne "."} {
                    fail state "instance $instance: only named connections are read"
                }
                expect state .
                set pin [identifier state]
                if {[dict exists $pins $pin]} {
                    fail state "instance $instance connects $pin twice"
                }
                expect state (
                if {[peek state] eq ")"} {
                    expect state )
                } else {
                    dict set pins $pin [reference state]
                    expect state )
                }
                if {[peek state] ne ","} {
                    break
                }
                expect state ,
            }
        }
        expect state )
        expect state \;
        dict set instances $instance [dict create master $master pins $pins]
    }
    if {[peek state] ne ""} {
        fail state "text after endmodule"
    }

    # PORT BITS
    set ports {}
    foreach port $header {
        if {![dict exists $directions $port]} {
            error "$source: port $port has no direction"
        }
        foreach bit [bits $port [dict get $widths $port]] {
            dict set ports $bit [list [dict get $directions $port] $bit]
        }
    }
    foreach port [dict keys $directions] {
        if {$port ni $header} {
            error "$source: $port is declared [dict get $directions $port] but is not in the port list"
        }
    }

    # NETS DECLARED
    dict for {instance record} $instances {
        dict for {pin net} [dict get $record pins] {
            lassign $net base index
            if {![dict exists $widths $base]} {
                error "$source: instance $instance pin $pin is on $base, which is not declared"
            }
            set range [dict get $widths $base]
            if {$index eq "" && $range ne ""} {
                error "$source: instance $instance pin $pin takes the whole bus $base"
            }
            if {$index ne "" && $range eq ""} {
                error "$source: instance $instance pin $pin indexes $base, which is not a bus"
            }
            if {$index ne "" && $index ni [indices $range]} {
                error "$source: instance $instance pin $pin: $base\[$index\] is outside \[[join $range :]\]"
            }
            dict set instances $instance pins $pin [expr {$index eq "" ? $base : "$base\[$index\]"}]
        }
    }
    return [dict create name $name ports $ports instances $instances]
}

proc netlist::peek {stateName} {
    upvar 1 $stateName state
    return [lindex [dict get $state tokens] [dict get $state at] 0]
}

proc netlist::fail {stateName message} {
    upvar 1 $stateName state
    set token [lindex [dict get $state tokens] [dict get $state at]]
    if {$token eq ""} {
        set token [lindex [dict get $state tokens] end]
    }
    error "[dict get $state source] line [lindex $token 1]: $message"
}

proc netlist::expect {stateName word} {
    upvar 1 $stateName state
    if {[peek state] ne $word} {
        set found [peek state]
        fail state "expected '$word', found [expr {$found eq "" ? "the end" : "'$found'"}]"
    }
    dict incr state at
}

proc netlist::identifier {stateName} {
    upvar 1 $stateName state
    set word [peek state]
    if {[string index $word 0] eq "\\"} {
        dict incr state at
        return [string range $word 1 end]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $word] || $word in {module endmodule input output inout wire}} {
        fail state "expected a name, found [expr {$word eq "" ? "the end" : "'$word'"}]"
    }
    dict incr state at
    return $word
}

proc netlist::number {stateName} {
    upvar 1 $stateName state
    set word [peek state]
    if {![regexp {^[0-9]+$} $word]} {
        fail state "expected a number, found [expr {$word eq "" ? "the end" : "'$word'"}]"
    }
    dict incr state at
    return [scan $word %d]
}

# Empty for a scalar, or {msb lsb}.
proc netlist::range {stateName} {
    upvar 1 $stateName state
    if {[peek state] ne "\["} {
        return {}
    }
    expect state \[
    set msb [number state]
    expect state :
    set lsb [number state]
    expect state \]
    return [list $msb $lsb]
}

# {name} or {name index}.
proc netlist::reference {stateName} {
    upvar 1 $stateName state
    set name [identifier state]
    if {[peek state] ne "\["} {
        return [list $name]
    }
    expect state \[
    set index [number state]
    expect state \]
    return [list $name $index]
}

proc netlist::indices {range} {
    lassign $range msb lsb
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set result {}
    for {set index $msb} {$index != $lsb + $step} {incr index $step} {
        lappend result $index
    }
    return $result
}

proc netlist::bits {name range} {
    if {$range eq ""} {
        return [list $name]
    }
    set result {}
    foreach index [indices $range] {
        lappend result "$name\[$index\]"
    }
    return $result
}

# CONNECTIVITY
# Members are instance pins (inst/PIN) and ports (/PORT). Only the members in
# keep are counted, so pins of missing or extra instances leave the nets alone.
proc netlist::nets {design keep} {
    set nets {}
    dict for {port record} [dict get $design ports] {
        if {[dict exists $keep /$port]} {
            dict lappend nets [lindex $record 1] /$port
        }
    }
    dict for {instance record} [dict get $design instances] {
        dict for {pin net} [dict get $record pins] {
            if {[dict exists $keep $instance/$pin]} {
                dict lappend nets $net $instance/$pin
            }
        }
    }
    set members {}
    dict for {net list} $nets {
        set list [lsort $list]
        foreach member $list {
            dict set members $member [list $net $list]
        }
    }
    return $members
}

# An unconnected member is alone on no net.
proc netlist::member {members member} {
    if {[dict exists $members $member]} {
        return [dict get $members $member]
    }
    return [list {} [list $member]]
}

proc netlist::pin_names {design instance} {
    return [dict keys [dict get $design instances $instance pins]]
}

# COMPARISON
# Instances are matched by name and nets by the pins they join, never by their
# names, since the flow may rename a net. physical holds glob patterns of the
# masters that the flow may add without a signal pin.
proc netlist::compare {given final physical} {
    set result [dict create missing {} extra {} masters {} ports {} connections {} physical {} renamed 0]
    set givenInstances [dict get $given instances]
    set finalInstances [dict get $final instances]

    # INSTANCES AND MASTERS
    set keep {}
    foreach instance [lsort [dict keys $givenInstances]] {
        if {![dict exists $finalInstances $instance]} {
            dict lappend result missing $instance
            continue
        }
        set master [dict get $givenInstances $instance master]
        set finalMaster [dict get $finalInstances $instance master]
        if {$master ne $finalMaster} {
            dict lappend result masters [list $instance $master $finalMaster]
            continue
        }
        foreach design [list $given $final] {
            foreach pin [pin_names $design $instance] {
                dict set keep $instance/$pin 1
            }
        }
    }
    foreach instance [lsort [dict keys $finalInstances]] {
        if {[dict exists $givenInstances $instance]} {
            continue
        }
        set master [dict get $finalInstances $instance master]
        set spacer 0
        foreach pattern $physical {
            if {[string match $pattern $master] && ![dict size [dict get $finalInstances $instance pins]]} {
                set spacer 1
            }
        }
        if {$spacer} {
            dict set result physical $master [expr {[dict exists $result physical $master] ? [dict get $result physical $master] + 1 : 1}]
        } else {
            dict lappend result extra [list $instance $master]
        }
    }

    # PORTS
    set givenPorts [dict get $given ports]
    set finalPorts [dict get $final ports]
    foreach port [lsort [dict keys $givenPorts]] {
        if {![dict exists $finalPorts $port]} {
            dict lappend result ports "port $port is missing"
        } elseif {[lindex [dict get $givenPorts $port] 0] ne [lindex [dict get $finalPorts $port] 0]} {
            dict lappend result ports "port $port is [lindex [dict get $givenPorts $port] 0], [lindex [dict get $finalPorts $port] 0] in the final block"
        } else {
            dict set keep /$port 1
        }
    }
    foreach port [lsort [dict keys $finalPorts]] {
        if {![dict exists $givenPorts $port]} {
            dict lappend result ports "port $port is not in the given netlist"
        }
    }

    # NETS BY THEIR PINS
    set givenMembers [nets $given $keep]
    set finalMembers [nets $final $keep]
    set matched {}
    set reported {}
    foreach member [lsort [dict keys $keep]] {
        lassign [member $givenMembers $member] givenNet givenSet
        lassign [member $finalMembers $member] finalNet finalSet
        if {$givenSet eq $finalSet} {
            if {$givenNet ne "" && $givenNet ne $finalNet && ![dict exists $matched $givenSet]} {
                dict incr result renamed
            }
            dict set matched $givenSet 1
        } elseif {![dict exists $reported [list $givenSet $finalSet]]} {
            dict set reported [list $givenSet $finalSet] 1
            dict lappend result connections [list $member $givenNet $givenSet $finalNet $finalSet]
        }
    }
    return $result
}

# One line per difference; an empty list is a match.
proc netlist::differences {result} {
    set lines {}
    foreach instance [dict get $result missing] {
        lappend lines "instance $instance is missing from the final block"
    }
    foreach record [dict get $result extra] {
        lassign $record instance master
        lappend lines "instance $instance ($master) is not in the given netlist"
    }
    foreach record [dict get $result masters] {
        lassign $record instance master finalMaster
        lappend lines "instance $instance is $master in the given netlist and $finalMaster in the final block"
    }
    foreach line [dict get $result ports] {
        lappend lines $line
    }
    foreach record [dict get $result connections] {
        lassign $record member givenNet givenSet finalNet finalSet
        lappend lines "$member joins [describe $givenNet $givenSet $member] in the given netlist and [describe $finalNet $finalSet $member] in the final block"
    }
    return $lines
}

proc netlist::describe {net members member} {
    set others [lsearch -all -inline -exact -not $members $member]
    if {$net eq ""} {
        return "nothing"
    }
    if {![llength $others]} {
        return "no other pin (net $net)"
    }
    return "[join $others {, }] (net $net)"
}

# SUPPLY PINS
# records: {instance pin use net netUse} for every power and ground pin of
# the final block. A pin must sit on a net of its own use.
proc netlist::supply_faults {records} {
    set lines {}
    foreach record $records {
        if {[llength $record] != 5} {
            error "supply record is garbled: '$record'"
        }
        lassign $record instance pin use net netUse
        if {$use ni {POWER GROUND}} {
            error "supply record of $instance/$pin has use '$use'"
        }
        if {$net eq ""} {
            lappend lines "supply pin $instance/$pin is open"
        } elseif {$netUse ne $use} {
            lappend lines "supply pin $instance/$pin ($use) is on $net ([string tolower $netUse])"
        }
    }
    return $lines
}
