source [file join $root vddmin supply.tcl]
source [file join $root vddmin mc.tcl]

namespace eval supply_test {}

proc supply_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc supply_test::case {name} {
    return [file join $::root tests cases $name]
}

proc supply_test::above {threshold supply} {
    return [expr {$supply >= $threshold}]
}

proc supply_test::between {low high supply} {
    return [expr {$supply >= $low && $supply <= $high}]
}

proc supply_test::search {predicate} {
    set found [supply::search $predicate 0.05 0.80 0.005]
    return [list [dict get $found status] [dict get $found supply] [dict get $found failing] [dict get $found calls]]
}

# SEARCH
test supply-search-1 {a cell that starts working on a step is found on that step} -body {
    supply_test::search {supply_test::above 0.15}
} -result {found 0.15 {} 25}

test supply-search-2 {a threshold just past a step boundary gives the next step} -body {
    supply_test::search {supply_test::above 0.1501}
} -result {found 0.155 {} 26}

test supply-search-3 {a threshold just below a step boundary gives that step} -body {
    supply_test::search {supply_test::above 0.1499}
} -result {found 0.15 {} 25}

test supply-search-4 {a cell working at the lowest supply gives the lowest step} -body {
    supply_test::search {supply_test::above 0.0}
} -result {found 0.05 {} 5}

test supply-search-5 {near the top only the steps up to 0.80 V are checked} -body {
    supply_test::search {supply_test::above 0.79}
} -result {found 0.79 {} 151}

test supply-search-6 {a cell that never works is reported after every step} -body {
    supply_test::search {supply_test::above 0.85}
} -result {never {} {} 151}

test supply-search-7 {a cell that fails again just above its first pass is non-monotonic} -body {
    supply_test::search {supply_test::between 0.20 0.21}
} -result {nonmonotonic 0.2 {0.215 0.22} 35}

test supply-search-8 {one failing step inside the confirmation is caught} -body {
    supply_test::search {apply {{supply} {expr {$supply >= 0.3 && abs($supply - 0.31) > 1e-9}}}}
} -result {nonmonotonic 0.3 0.31 55}

test supply-search-9 {a supply that is not a number fails} -body {
    supply_test::failure {supply::search {supply_test::above 0.15} 0.o5 0.80 0.005}
} -result {lowest supply '0.o5' is not a number}

test supply-search-10 {an empty step fails} -body {
    supply_test::failure {supply::search {supply_test::above 0.15} 0.05 0.80 {}}
} -result {step supply '' is not a number}

test supply-search-11 {a step that is not positive fails} -body {
    supply_test::failure {supply::search {supply_test::above 0.15} 0.05 0.80 -0.005}
} -result {step '-0.005' is not positive}

test supply-search-12 {an answer that is not a yes or no fails} -body {
    supply_test::failure {supply::search {apply {{supply} {return maybe}}} 0.05 0.80 0.005}
} -result {the check at 0.05 V gave 'maybe', which is not a yes or no}

# WORST CORNER
test supply-worst-1 {the larger supply wins when it comes last} -body {
    supply::worst {tt {status found supply 0.14} fs {status found supply 0.345}}
} -result {status found supply 0.345 corners fs}

test supply-worst-2 {the larger supply wins when it comes first} -body {
    supply::worst {fs {status found supply 0.345} tt {status found supply 0.14}}
} -result {status found supply 0.345 corners fs}

test supply-worst-3 {equal supplies name both corners} -body {
    supply::worst {ff {status found supply 0.205} sf {status found supply 0.205} tt {status found supply 0.14}}
} -result {status found supply 0.205 corners {ff sf}}

test supply-worst-4 {a corner that never works sets the row} -body {
    supply::worst {tt {status found supply 0.14} fs {status never supply {}}}
} -result {status never supply {} corners fs}

test supply-worst-5 {a non-monotonic corner marks the row} -body {
    supply::worst {tt {status nonmonotonic supply 0.14} fs {status found supply 0.345}}
} -result {status nonmonotonic supply 0.345 corners fs}

test supply-worst-6 {a garbled supply fails} -body {
    supply_test::failure {supply::worst {tt {status found supply 0.14} fs {status found supply abc}}}
} -result {corner fs has a supply 'abc' that is not a number}

# REPORT
test supply-report-1 {a row gives every corner and the largest} -body {
    set results {}
    foreach {process supply} {tt 0.14 ss 0.08 ff 0.205 sf 0.16 fs 0.345} {
        lappend results [dict create cell rrsrc__inv_1 process $process status found supply $supply]
    }
    lindex [split [supply::table $results] \n] end
} -result {| rrsrc__inv_1 | 140 | 80 | 205 | 160 | 345 | 345 (fs) |}

test supply-report-2 {a corner that never works reads above the range} -body {
    set results [list [supply::load [supply_test::case supply_never.tcl]]]
    foreach {process supply} {tt 0.14 ss 0.08 ff 0.205 sf 0.16} {
        lappend results [dict create cell rrsrc__inv_1 process $process status found supply $supply]
    }
    lindex [split [supply::table $results] \n] end
} -result {| rrsrc__inv_1 | 140 | 80 | 205 | 160 | above 800 | above 800 |}

test supply-report-3 {a missing corner fails} -body {
    supply_test::failure {supply::table {{cell rrsrc__inv_1 process tt status found supply 0.14}}}
} -result {no result for rrsrc__inv_1 at ss}

test supply-report-4 {a result with a garbled supply fails} -body {
    set path [supply_test::case supply_garbled.tcl]
    string equal [supply_test::failure {supply::load $path}] "result $path has a supply '0.1x5' that is not a number"
} -result 1

test supply-report-5 {a result of an unknown corner fails} -body {
    set path [supply_test::case supply_nokit.tcl]
    string equal [supply_test::failure {supply::load $path}] "result $path has an unknown process 'nokit'"
} -result 1

test supply-report-6 {a run at an unknown corner fails before ngspice starts} -body {
    supply_test::failure {supply::run rrsrc__inv_1 nokit missing.spice missing.tcl}
} -result {no process corner named 'nokit'; the corners are tt ss ff sf fs}

# MONTE CARLO MARGINS
test supply-mc-1 {a low output is measured from ground and a high one from the supply} -body {
    list [format %.3f [mc::distance 0.03 0 0.30]] [format %.3f [mc::distance 0.285 1 0.30]]
} -result {0.100 0.050}

test supply-mc-2 {the largest distance wins in both orders} -body {
    set small {state A distance 0.01}
    set large {state !A distance 0.2}
    list [dict get [mc::worst [list $small $large]] state] [dict get [mc::worst [list $large $small]] state]
} -result {!A !A}

test supply-mc-3 {a garbled level fails} -body {
    supply_test::failure {mc::distance nan 0 0.30}
} -result {level 'nan' is not a number}
