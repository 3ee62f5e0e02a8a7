# RULE TABLE
test rules-1 {a spacing rule carries its layer margin} -body {
    set row [rules::row li.3]
    list [dict get $row kit] [dict get $row margin] [dict get $row relaxed]
} -result {0.17 0.02 0.190}

test rules-2 {cut sizes and device sizes carry no margin and give a reason} -body {
    set bad {}
    foreach id [rules::ids] {
        set row [rules::row $id]
        if {[dict get $row kind] in {size device}} {
            if {[dict get $row margin] != 0 || [string length [dict get $row reason]] < 10} {
                lappend bad $id
            }
        } elseif {[dict get $row margin] <= 0} {
            lappend bad $id
        }
    }
    set bad
} -result {}

test rules-3 {the fixed rules are the cuts and device sizes} -body {
    set fixed {}
    foreach id [rules::ids] {
        if {[dict get [rules::row $id] margin] == 0} {
            lappend fixed $id
        }
    }
    lsort $fixed
} -result {ct.1 difftap.2 licon.1 poly.1a poly.1b}

test rules-4 {an unknown rule fails} -body {
    catch {rules::row nokit.1} message
    set message
} -result {no rule 'nokit.1' in the table}

test rules-5 {a size rule written with a margin fails} -setup {
    set saved $rules::table
    lappend rules::table {test.1 licon size 0.17}
} -body {
    catch {rules::row test.1} message
    set message
} -cleanup {
    set rules::table $saved
} -result {rule test.1 is a size rule and must carry no margin}

test rules-6 {a fixed row with no reason fails} -setup {
    set saved $rules::table
    lappend rules::table {test.2 licon size 0.17 fixed ""}
} -body {
    catch {rules::row test.2} message
    set message
} -cleanup {
    set rules::table $saved
} -result {rule test.2 carries no margin but gives no reason}

test rules-7 {a layer with no margin fails} -setup {
    set saved $rules::table
    lappend rules::table {test.3 nolayer spacing 0.2}
} -body {
    catch {rules::row test.3} message
    set message
} -cleanup {
    set rules::table $saved
} -result {rule test.3 names layer 'nolayer', which has no margin}

test rules-8 {a garbled row fails} -setup {
    set saved $rules::table
    lappend rules::table {test.4 li1 spacing 0.17 loose}
} -body {
    catch {rules::row test.4} message
    string match "rule test.4 has a garbled row*" $message
} -cleanup {
    set rules::table $saved
} -result 1

test rules-9 {a two-layer rule given with one layer fails} -setup {
    set saved $rules::table
    lappend rules::table {test.5 li1 enclosure 0.08 sides direction}
} -body {
    catch {rules::row test.5} message
    set message
} -cleanup {
    set rules::table $saved
} -result {rule test.5 is a two-layer enclosure rule given with one layer}

test rules-10 {a one-direction enclosure without its sides fails} -setup {
    set saved $rules::table
    lappend rules::table {test.6 li1 enclosure 0.08 to licon}
} -body {
    catch {rules::row test.6} message
    set message
} -cleanup {
    set rules::table $saved
} -result {rule test.6 is an enclosure and does not give its sides}

test rules-11 {a margin on a fixed row fails} -setup {
    set saved $rules::table
    lappend rules::table {test.7 licon size 0.17 fixed "cuts are exactly 0.17 um square" margin 0.01}
} -body {
    catch {rules::row test.7} message
    set message
} -cleanup {
    set rules::table $saved
} -result {rule test.7 is fixed and cannot carry a margin}

test rules-12 {a row with an unknown key fails as garbled} -setup {
    set saved $rules::table
    lappend rules::table {test.8 li1 spacing 0.17 towards licon}
} -body {
    catch {rules::row test.8} message
    string match "rule test.8 has a garbled row*" $message
} -cleanup {
    set rules::table $saved
} -result 1

test rules-13 {a second layer that is not a layer fails} -setup {
    set saved $rules::table
    lappend rules::table {test.9 licon spacing 0.055 to nokit}
} -body {
    catch {rules::row test.9} message
    set message
} -cleanup {
    set rules::table $saved
} -result {layer 'nokit' is neither a base layer with a margin nor a derived layer}

test rules-14 {licon.2, licon.11 and licon.14 differ by their layers} -body {
    set rows {}
    foreach id {licon.2 licon.11 licon.14} {
        set row [rules::row $id]
        lappend rows [list $id [dict get $row layer] [dict get $row to] [dict get $row relaxed]]
    }
    set rows
} -result {{licon.2 licon {} 0.190} {licon.11 difflicon gate 0.075} {licon.14 polylicon diff 0.210}}

test rules-15 {the one-direction enclosures give their sides} -body {
    set sides {}
    foreach id {licon.5c licon.7 licon.8a li.5 m1.5} {
        lappend sides [dict get [rules::row $id] sides]
    }
    set sides
} -result {direction direction direction direction direction}

test rules-16 {a derived layer takes the margin of its first base layer} -body {
    list [rules::bases gate] [dict get [rules::row licon.11] margin] [dict get [rules::row difftap.3] margin]
} -result {{poly diff} 0.02 0.02}

test rules-17 {every row of the table parses} -body {
    llength [rules::rows]
} -result [llength [rules::ids]]

test rules-18 {every kit deck rule without a row gives a reason and is no row} -body {
    set bad {}
    foreach {rule reason} $rules::not_used {
        if {[string length $reason] < 10 || $rule in [rules::ids]} {
            lappend bad $rule
        }
    }
    set bad
} -result {}

test rules-19 {a row gives the kit deck's names of its rule} -body {
    list [dict get [rules::row nsd.1] deck] [dict get [rules::row li.3] deck]
} -result {nsdm.2 {}}

test rules-20 {ct.4 is an all-round li1 enclosure of mcon, kit 0 plus the li1 margin} -body {
    set row [rules::row ct.4]
    lmap key {layer to sides kit margin relaxed} {dict get $row $key}
} -result {li1 mcon all 0 0.02 0.020}

test rules-21 {licon.9 spaces a poly contact from p+ diffusion with the licon margin} -body {
    set row [rules::row licon.9]
    lmap key {layer to kind kit margin relaxed} {dict get $row $key}
} -result {polylicon pdiffusion spacing 0.235 0.02 0.255}
