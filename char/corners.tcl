# Corners of the locked limits, with the characterisation grid of each.
# Slews in ns from 20% to 80%, loads in pF, settle in ns per pF of load.

namespace eval corners {
    variable grids {
        tt_025C_1v80 {slews {0.01 0.05 0.2 1.0 5.0}            loads {0.0005 0.002 0.006 0.015 0.04} settle 200}
        ss_100C_1v60 {slews {0.01 0.06 0.3 1.5 8.0}            loads {0.0005 0.002 0.006 0.015 0.04} settle 400}
        tt_025C_0v30 {slews {100 400 1500 5000 15000}          loads {0.0005 0.002 0.006 0.015 0.04} settle 3e6}
        ss_025C_0v30 {slews {300 1200 5000 20000 70000}        loads {0.0005 0.002 0.006 0.015 0.04} settle 1e7}
    }
}

# Reads the [[corner]] tables of a limits file: name, process, vdd and temp.
proc corners::read_limits {path} {
    if {![file readable $path]} {
        error "limits file $path cannot be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend found [finish $current $path]
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {![string is double -strict $value]} {
            error "$path:$number: $key has an unread value '$value'"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend found [finish $current $path]
    }
    if {![llength $found]} {
        error "$path has no \[\[corner\]\]"
    }
    return $found
}

proc corners::finish {corner path} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path: a corner has no $key"
        }
    }
    return $corner
}

# One corner with its grid; times in ns and loads in pF.
proc corners::get {path name} {
    variable grids
    foreach corner [read_limits $path] {
        if {[dict get $corner name] ne $name} {
            continue
        }
        if {![dict exists $grids $name]} {
            error "corner $name has no characterisation grid"
        }
        return [dict merge $corner [dict get $grids $name]]
    }
    error "no corner named '$name' in $path"
}
