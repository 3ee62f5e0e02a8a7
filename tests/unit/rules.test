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
