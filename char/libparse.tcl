namespace eval libparse {
    # A token is a string, a comment, a line continuation, a mark or a word.
    # The pattern has branches only, so it matches the longest token at each point.
    variable pattern {"(?:[^"\\\n]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|/\*|\\[ \t]*\r?\n|[{}();:,]|(?:[^\s{}();:,"\\/]|/(?!\*))+|\S}
    variable filler {^(?:/\*.*\*/|\\\s+)$}

    # Groups of these types never nest in their own type, so meeting one inside
    # another points to a missing closing brace close to where it happened.
    variable single {library cell pin pg_pin bus bundle timing internal_power leakage_power}
}

# READING
proc libparse::load {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "Liberty file $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse $text [file tail $path]]
}

proc libparse::parse {text {source Liberty}} {
    variable pattern
    variable filler
    variable single
    set raw [regexp -all -inline $pattern $text]
    set tokens [lsearch -all -inline -not -regexp $raw $filler]
    set context [list $text [lsearch -all -regexp $raw $filler] $source]
    unset raw
    set count [llength $tokens]

    # root frame holds the library group
    set type ""
    set arguments {}
    set attributes {}
    set groups {}
    set start 0
    set stack {}

    set position 0
    while {$position < $count} {
        set word [lindex $tokens $position]
        set here $position

        # CLOSING BRACE
        if {$word eq "\}"} {
            if {![llength $stack]} {
                fail $context $position "closing brace without an open group"
            }
            set group [dict create type $type name [lindex $arguments 0] arguments $arguments \
                attributes $attributes groups $groups]
            lassign [lindex $stack end] type arguments attributes groups start
            set stack [lrange $stack 0 end-1]
            lappend groups $group
            incr position
            continue
        }

        if {![llength $stack] && [llength $groups]} {
            fail $context $position "text after the end of the library group"
        }
        if {[set message [broken $word]] ne ""} {
            fail $context $position $message
        }
        if {[string first [string index $word 0] "\{\}();:,\""] >= 0} {
            fail $context $position "expected an attribute or group name, found '$word'"
        }
        set mark [lindex $tokens [incr position]]

        # SIMPLE ATTRIBUTE
        if {$mark eq ":"} {
            if {![llength $stack]} {
                fail $context $here "attribute $word outside the library group"
            }
            set value [lindex $tokens [incr position]]
            if {[set message [broken $value]] ne ""} {
                fail $context $position $message
            }
            if {$position >= $count || [string match {[{}();:,]} $value]} {
                fail $context $position "attribute $word has no value"
            }
            lappend attributes $word [unquote $value]
            if {[lindex $tokens [incr position]] eq ";"} {
                incr position
            }
            continue
        }
        if {$mark ne "("} {
            fail $context $position "expected ':' or '(' after $word"
        }

        # ARGUMENTS
        set values {}
        while {1} {
            set value [lindex $tokens [incr position]]
            if {$value eq ")"} {
                break
            }
            if {$value eq ","} {
                continue
            }
            if {[set message [broken $value]] ne ""} {
                fail $context $position $message
            }
            if {$position >= $count || [string match {[{}();:]} $value]} {
                fail $context $position "missing ')' after the arguments of $word"
            }
            lappend values [unquote $value]
        }
        set mark [lindex $tokens [incr position]]

        # COMPLEX ATTRIBUTE
        if {$mark ne "\{"} {
            if {![llength $stack]} {
                fail $context $here "attribute $word outside the library group"
            }
            lappend attributes $word $values
            if {$mark eq ";"} {
                incr position
            }
            continue
        }

        # GROUP
        if {$word in $single} {
            set frames [lrange $stack 1 end]
            lappend frames [list $type $arguments {} {} $start]
            foreach frame $frames {
                if {[lindex $frame 0] eq $word} {
                    set outer "$word ([lindex $frame 1 0])"
                    set inner [string map {% %%} "$word ([lindex $values 0]) opens inside $outer"]
                    fail $context [list $here [lindex $frame 4]] "$inner of line %s, so a closing brace is missing above"
                }
            }
        }
        lappend stack [list $type $arguments $attributes $groups $start]
        set type $word
        set arguments $values
        set attributes {}
        set groups {}
        set start $here
        incr position
    }

    if {[llength $stack]} {
        set outer [string map {% %%} "$type ([lindex $arguments 0])"]
        fail $context [list $count $start] "end of file inside $outer opened on line %s"
    }
    if {![llength $groups]} {
        error "$source has no library group"
    }
    return [lindex $groups 0]
}

proc libparse::unquote {token} {
    if {[string index $token 0] ne "\""} {
        return $token
    }
    set token [string range $token 1 end-1]
    if {[string first \\ $token] >= 0} {
        regsub -all {\\[ \t]*\r?\n} $token "" token
    }
    return $token
}

# ERRORS
proc libparse::broken {token} {
    switch -- $token {
        "\"" {return "unterminated string"}
        "/*" {return "unterminated comment"}
        "\\" {return "backslash not at the end of a line"}
    }
    return ""
}

# Token lines are found again only on failure, which keeps the normal pass fast.
# Positions count tokens without comments and continuations, which sit at the
# raw positions in the list of fillers.
proc libparse::lines {context positions} {
    variable pattern
    lassign $context text fillers
    set pairs [regexp -all -inline -indices $pattern $text]
    set found {}
    foreach position $positions {
        set raw $position
        foreach index $fillers {
            if {$index > $raw} {
                break
            }
            incr raw
        }
        set pair [lindex $pairs $raw]
        if {$pair eq ""} {
            lappend found [expr {[regexp -all \n [string trimright $text]] + 1}]
        } else {
            lappend found [expr {[regexp -all \n [string range $text 0 [lindex $pair 0]]] + 1}]
        }
    }
    return $found
}

proc libparse::fail {context positions message} {
    set found [lines $context $positions]
    if {[llength $found] > 1} {
        set message [format $message {*}[lrange $found 1 end]]
    }
    error "[lindex $context 2] line [lindex $found 0]: $message"
}

# QUERIES
proc libparse::attribute {group name args} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            return $value
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    error "[describe $group] has no attribute $name"
}

proc libparse::groups {group type {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && ($name eq "" || [dict get $child name] eq $name)} {
            lappend found $child
        }
    }
    return $found
}

proc libparse::describe {group} {
    return "[dict get $group type] ([dict get $group name])"
}

proc libparse::cells {library} {
    return [groups $library cell]
}

proc libparse::cell {library name} {
    set found [groups $library cell $name]
    if {![llength $found]} {
        error "library [dict get $library name] has no cell $name"
    }
    return [lindex $found 0]
}

proc libparse::pins {cell} {
    return [groups $cell pin]
}

proc libparse::pin {cell name} {
    set found [groups $cell pin $name]
    if {![llength $found]} {
        error "cell [dict get $cell name] has no pin $name"
    }
    return [lindex $found 0]
}

# Each timing group comes with its related_pin, which can name several pins.
proc libparse::timings {pin} {
    set found {}
    foreach timing [groups $pin timing] {
        lappend found [attribute $timing related_pin ""] $timing
    }
    return $found
}

# TABLES
proc libparse::numbers {text} {
    set found [regexp -all -inline {[^,\s]+} $text]
    foreach number $found {
        if {![string is double -strict $number]} {
            error "'$number' is not a number"
        }
    }
    return $found
}

proc libparse::table {group type} {
    set found [groups $group $type]
    if {![llength $found]} {
        error "[describe $group] has no $type table"
    }
    set table [lindex $found 0]
    if {[catch {
        set first [numbers [join [attribute $table index_1 {}]]]
        set second [numbers [join [attribute $table index_2 {}]]]
        set values {}
        foreach row [attribute $table values] {
            lappend values [numbers $row]
        }
    } message]} {
        error "$type table of [describe $group]: $message"
    }
    return [dict create template [dict get $table name] index_1 $first index_2 $second values $values]
}
