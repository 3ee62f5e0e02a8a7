# Usage: tclsh char/growth.tcl report OUT.md CORNER RC_SOURCE RC_TARGET C_SOURCE C_TARGET ...
#        tclsh char/growth.tcl extract LAYOUT FOLDER
# RC_ and C_ name characteriser results of the wire split, five words for
# each corner of the split.

set here [file dirname [file normalize [info script]]]
source [file join $here compare.tcl]
source [file join $here extract.tcl]

namespace eval growth {
    variable root [file dirname $here]
    variable libraries {rrsrc rr12t}
    variable cells {inv_1 nand2_1 nor2_1 aoi21_1 oai21_1 inv_2 buf_2}
    variable area_only {conb_1 fill_1 tap_1}   ;# no arcs to read
    variable corners {tt_025C_1v80 ss_100C_1v60 tt_025C_0v30 ss_025C_0v30}
    # The kit comparison has points at 1.80 V and 0.30 V only.
    variable point_of {
        tt_025C_1v80 tt_025C_1v80
        ss_100C_1v60 tt_025C_1v80
        tt_025C_0v30 tt_025C_0v30
        ss_025C_0v30 tt_025C_0v30
    }
    variable quantities {
        rise        {"Delay %s to %s, output rise" ns}
        fall        {"Delay %s to %s, output fall" ns}
        energy      {"Switching energy" pJ}
        leakage     {"Leakage" nW}
        capacitance {"Input capacitance of %s" pF}
    }
    variable bounds {area 1.5 delay 1.2}
    variable bound_corner tt_025C_0v30
    variable split_cell nand2_1
    variable split_corners {tt_025C_1v80 tt_025C_0v30}
    variable agreement 0.001   ;# RC results against lib/
}


proc growth::point {corner} {
    variable point_of
    if {![dict exists $point_of $corner]} {
        error "corner $corner has no point to read"
    }
    set point [dict get $compare::points [dict get $point_of $corner]]
    return [list [dict get $point slew] [dict get $point load]]
}

# RATIOS
proc growth::ratio {source target what} {
    foreach value [list $source $target] {
        if {![string is double -strict $value]} {
            error "$what: '$value' is not a number"
        }
    }
    if {$source == 0} {
        error "$what: the source figure is zero, so there is no ratio"
    }
    return [expr {double($target) / $source}]
}

# The name of the largest ratio; the first in order on a tie.
proc growth::largest {ratios} {
    if {![dict size $ratios]} {
        error "no ratios to choose from"
    }
    set best ""
    set highest -Inf
    dict for {name value} $ratios {
        if {$value > $highest} {
            set highest $value
            set best $name
        }
    }
    return [list $best $highest]
}

# LIBERTY FIGURES
proc growth::liberty_paths {folder} {
    variable corners
    variable libraries
    set paths {}
    foreach corner $corners {
        foreach library $libraries {
            dict set paths $corner $library [file join $folder ${library}__$corner.lib]
        }
    }
    return $paths
}

proc growth::check_corner {loaded library corner source} {
    set name [dict get $loaded name]
    if {$name ne "${library}__$corner"} {
        error "$source holds library $name, expected ${library}__$corner"
    }
    set found [libparse::attribute $loaded default_operating_conditions ""]
    if {$found ne $corner} {
        error "$source is of corner '$found', expected $corner"
    }
}

# The Liberty capacitance is the mean of the rise and fall capacitance.
proc growth::cell_figures {loaded source name slew load} {
    set figures [compare::liberty_figures $loaded $source $name $slew $load]
    set pin [lindex [compare::arc_of $name] 0]
    if {[catch {libparse::pin [libparse::cell $loaded $name] $pin} group]} {
        error "$source: $group"
    }
    set capacitance [libparse::attribute $group capacitance ""]
    if {![string is double -strict $capacitance]} {
        error "$source, cell $name, pin $pin has no capacitance"
    }
    dict set figures capacitance $capacitance
    return $figures
}

# Figures of every cell pair at every corner, and how each corner was read.
proc growth::collect {paths {cells {}} {corners {}}} {
    variable root
    variable libraries
    if {![llength $cells]} {
        set cells $growth::cells
    }
    if {![llength $corners]} {
        set corners $growth::corners
    }
    set data {}
    foreach corner $corners {
        lassign [point $corner] slew load
        set found {}
        foreach library $libraries {
            if {![dict exists $paths $corner $library]} {
                error "no $library Liberty file is given for corner $corner"
            }
            set path [dict get $paths $corner $library]
            set source [provenance::shown_path $root $path]
            set loaded [compare::load_liberty $path]
            check_corner $loaded $library $corner $source
            foreach cell $cells {
                set figures [cell_figures $loaded $source ${library}__$cell $slew $load]
                dict set data figures $corner $cell $library $figures
                lappend found $figures
            }
        }
        dict set data lookup $corner [compare::lookup_text $found]
    }
    return $data
}

proc growth::figure_ratio {data corner cell key} {
    set source [dict get $data figures $corner $cell rrsrc $key]
    set target [dict get $data figures $corner $cell rr12t $key]
    return [ratio $source $target "$cell $key at $corner"]
}

proc growth::areas {folder} {
    variable libraries
    variable cells
    variable area_only
    set areas {}
    foreach cell [concat $cells $area_only] {
        foreach library $libraries {
            set name ${library}__$cell
            dict set areas $cell $library [compare::lef_area [file join $folder $library $name.lef] $name]
        }
    }
    return $areas
}

proc growth::area_ratio {areas cell} {
    return [ratio [dict get $areas $cell rrsrc] [dict get $areas $cell rr12t] "$cell area"]
}

# CELLS OVER THE BOUNDS
# A cell of the same width grows by 4.08 / 2.72 = 1.5 exactly, which the
# rounding of the LEF sizes must not push over the bound.
proc growth::exceeds {value bound} {
    return [expr {$value > $bound * (1.0 + 1e-9)}]
}

# Each cell with the figures over their bound at the bound corner. Cells
# with no arcs are held to the area bound only.
proc growth::over_bounds {data areas {area_only {}}} {
    variable bounds
    variable bound_corner
    set over {}
    foreach cell [dict keys [dict get $data figures $bound_corner]] {
        set reasons {}
        if {[exceeds [area_ratio $areas $cell] [dict get $bounds area]]} {
            lappend reasons area
        }
        foreach edge {rise fall} {
            if {[exceeds [figure_ratio $data $bound_corner $cell $edge] [dict get $bounds delay]]} {
                lappend reasons "$edge delay"
            }
        }
        if {[llength $reasons]} {
            dict set over $cell $reasons
        }
    }
    foreach cell $area_only {
        if {[exceeds [area_ratio $areas $cell] [dict get $bounds area]]} {
            dict set over $cell area
        }
    }
    return $over
}

# The largest delay ratio of any cell and edge at one corner.
proc growth::largest_delay {data corner} {
    set ratios {}
    foreach cell [dict keys [dict get $data figures $corner]] {
        foreach edge {rise fall} {
            dict set ratios [list $cell $edge] [figure_ratio $data $corner $cell $edge]
        }
    }
    return [largest $ratios]
}

proc growth::largest_area {areas cells} {
    set ratios {}
    foreach cell $cells {
        dict set ratios $cell [area_ratio $areas $cell]
    }
    return [largest $ratios]
}

# WIRE SPLIT
# The characteriser keeps its deck beside the result; its .include names
# the netlist it simulated.
proc growth::netlist_of {result} {
    set deck [file join "[file rootname $result].work" deck.sp]
    if {![file readable $deck]} {
        error "characteriser result $result has no deck $deck"
    }
    set found [regexp -all -inline -line {^\.include\s+(\S+)\s*$} [read_text $deck]]
    if {[llength $found] != 2} {
        error "deck $deck names [expr {[llength $found] / 2}] netlists, expected one"
    }
    return [lindex $found 1]
}

proc growth::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc growth::resistors {netlist} {
    set count 0
    foreach line [split [read_text $netlist] \n] {
        if {[string match {[Rr]*} $line]} {
            incr count
        }
    }
    return $count
}

# An RC netlist holds wire resistors and a C netlist none.
proc growth::check_parasitics {netlist kind} {
    set count [resistors $netlist]
    switch -- $kind {
        rc {
            if {!$count} {
                error "$netlist holds no resistor, so it is not an RC extraction"
            }
        }
        c {
            if {$count} {
                error "$netlist holds $count resistors, so it is not a C extraction"
            }
        }
        default {
            error "unknown parasitics '$kind'"
        }
    }
    return $count
}

# Report arguments as a dict of corner, parasitics (rc, c) and library.
proc growth::split_arguments {words} {
    if {![llength $words] || [llength $words] % 5} {
        error "the wire split takes CORNER RC_SOURCE RC_TARGET C_SOURCE C_TARGET for each corner, got [llength $words] words"
    }
    set results {}
    foreach {corner rc_source rc_target c_source c_target} $words {
        if {[dict exists $results $corner]} {
            error "corner $corner is given twice for the wire split"
        }
        dict set results $corner [dict create rc [dict create rrsrc $rc_source rr12t $rc_target] \
            c [dict create rrsrc $c_source rr12t $c_target]]
    }
    return $results
}

# Results as a dict of corner, parasitics (rc, c) and library; figures
# alike. Every corner of the split and no other.
proc growth::split_figures {results} {
    variable split_corners
    foreach corner [dict keys $results] {
        if {$corner ni $split_corners} {
            error "corner $corner is not a corner of the wire split ([join $split_corners {, }])"
        }
    }
    foreach corner $split_corners {
        if {![dict exists $results $corner]} {
            error "no results are given for corner $corner of the wire split"
        }
    }
    set figures {}
    foreach corner $split_corners {
        dict set figures $corner [corner_split [dict get $results $corner] $corner]
    }
    return $figures
}

proc growth::corner_split {results corner} {
    variable root
    variable libraries
    variable split_cell
    lassign [point $corner] slew load
    set figures {}
    foreach kind {rc c} {
        foreach library $libraries {
            if {![dict exists $results $kind $library]} {
                error "no $kind result is given for $library at $corner"
            }
            set path [dict get $results $kind $library]
            set found [compare::result_figures $path ${library}__$split_cell $corner $slew $load]
            if {![dict get $found functional]} {
                error "characteriser result $path is of a cell that is not functional"
            }
            set netlist [netlist_of $path]
            dict set found resistors [check_parasitics $netlist $kind]
            dict set found netlist [provenance::shown_path $root $netlist]
            dict set found result [provenance::shown_path $root $path]
            dict set figures $kind $library $found
        }
    }
    return $figures
}

# Growth is target RC less source RC; the resistance part is what wire
# resistance adds in the target beyond what it adds in the source.
proc growth::wire_parts {figures edge} {
    set source_rc [dict get $figures rc rrsrc $edge]
    set target_rc [dict get $figures rc rr12t $edge]
    set source_c [dict get $figures c rrsrc $edge]
    set target_c [dict get $figures c rr12t $edge]
    set growth [expr {$target_rc - $source_rc}]
    set resistance [expr {($target_rc - $target_c) - ($source_rc - $source_c)}]
    return [dict create growth $growth resistance $resistance capacitance [expr {$growth - $resistance}]]
}

# The results carry six significant digits, as ngspice prints them; the
# step of the last digit of the largest of the four figures.
proc growth::resolution {figures edge} {
    set largest 0.0
    foreach kind {rc c} {
        foreach library {rrsrc rr12t} {
            set largest [expr {max($largest, abs([dict get $figures $kind $library $edge]))}]
        }
    }
    if {$largest == 0} {
        error "every $edge delay of the split is zero"
    }
    return [expr {10.0 ** (floor(log10($largest)) - 5)}]
}

proc growth::fixed {value step} {
    set places [expr {max(0, -int(floor(log10($step))))}]
    set text [format %.${places}f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc growth::share {part whole} {
    if {$whole == 0} {
        return "undefined"
    }
    return "[format %.0f [expr {100.0 * $part / $whole}]]%"
}

# EXTRACTION WITHOUT RESISTANCE
# signoff extract writes build/extracted under the folder it runs in, so
# it runs in a root of its own.
proc growth::extract {layout folder} {
    variable root
    set cell [file rootname [file tail $layout]]
    set library [lindex [split [string map {__ " "} $cell]] 0]
    if {$library ni {rrsrc rr12t}} {
        error "$layout is not a layout of rrsrc or rr12t"
    }
    if {![file readable $layout]} {
        error "layout $layout cannot be read"
    }
    set netlist [extract::alone $cell $library [file dirname $layout] [file join $root cdl $library] $folder c]
    check_parasitics $netlist c
    puts "wrote $netlist"
}

# TEXT
proc growth::ratio_cell {source target key} {
    return [compare::ratio_text $target $source $key]
}

proc growth::area_table {areas} {
    variable cells
    variable area_only
    set lines [list [compare::row {Cell {rrsrc (um2)} {rr12t (um2)} Ratio}] [compare::row {--- ---: ---: ---:}]]
    foreach cell [concat $cells $area_only] {
        set source [dict create functional 1 area [dict get $areas $cell rrsrc]]
        set target [dict create functional 1 area [dict get $areas $cell rr12t]]
        lappend lines [compare::row [list $cell [compare::number [dict get $source area]] \
            [compare::number [dict get $target area]] [ratio_cell $source $target area]]]
    }
    return [join $lines \n]
}

proc growth::corner_table {data corner} {
    variable cells
    variable quantities
    set lines [list [compare::row {Cell Figure Unit rrsrc rr12t Ratio}] [compare::row {--- --- --- ---: ---: ---:}]]
    foreach cell $cells {
        set source [dict get $data figures $corner $cell rrsrc]
        set target [dict get $data figures $corner $cell rr12t]
        dict for {key description} $quantities {
            lassign $description label unit
            lappend lines [compare::row [list $cell [compare::label $label rrsrc__$cell] $unit [compare::figure_text $source $key] \
                [compare::figure_text $target $key] [ratio_cell $source $target $key]]]
        }
    }
    return [join $lines \n]
}

proc growth::bound_table {data areas over {area_only {}}} {
    variable cells
    variable bound_corner
    set lines [list [compare::row {Cell {Area ratio} {Rise delay ratio} {Fall delay ratio} {Over the bounds}}] \
        [compare::row {--- ---: ---: ---: ---}]]
    foreach cell $cells {
        set reasons "none"
        if {[dict exists $over $cell]} {
            set reasons [join [dict get $over $cell] ", "]
        }
        lappend lines [compare::row [list $cell [format %.3g [area_ratio $areas $cell]] \
            [format %.3g [figure_ratio $data $bound_corner $cell rise]] \
            [format %.3g [figure_ratio $data $bound_corner $cell fall]] $reasons]]
    }
    foreach cell $area_only {
        set reasons [expr {[dict exists $over $cell] ? "area" : "none"}]
        lappend lines [compare::row [list $cell [format %.3g [area_ratio $areas $cell]] "no arc" "no arc" $reasons]]
    }
    return [join $lines \n]
}

proc growth::bound_text {over} {
    variable bounds
    variable bound_corner
    if {![dict size $over]} {
        return "No cell exceeds [dict get $bounds area] in area or [dict get $bounds delay] in delay at $bound_corner."
    }
    set named {}
    dict for {cell reasons} $over {
        lappend named "$cell ([join $reasons { and }])"
    }
    if {[llength $named] > 1} {
        set named [concat [join [lrange $named 0 end-1] ", "] and [lindex $named end]]
    }
    set verb [expr {[dict size $over] > 1 ? "exceed" : "exceeds"}]
    return "[join $named] $verb [dict get $bounds area] in area or [dict get $bounds delay] in delay at $bound_corner."
}

proc growth::split_tables {figures} {
    set head [compare::row {Edge {rrsrc C (ns)} {rrsrc RC (ns)} {rr12t C (ns)} {rr12t RC (ns)} {Last digit (ns)}}]
    set lines [list $head [compare::row {--- ---: ---: ---: ---: ---:}]]
    foreach edge {rise fall} {
        set step [resolution $figures $edge]
        set cells [list "output $edge"]
        foreach library {rrsrc rr12t} {
            foreach kind {c rc} {
                lappend cells [fixed [dict get $figures $kind $library $edge] $step]
            }
        }
        lappend cells [fixed $step $step]
        lappend lines [compare::row $cells]
    }
    set parts [list [compare::row {Edge {Growth (ns)} {Capacitance part (ns)} {Resistance part (ns)} {Capacitance share} {Resistance share}}] \
        [compare::row {--- ---: ---: ---: ---: ---:}]]
    foreach edge {rise fall} {
        set step [resolution $figures $edge]
        set parts_of [wire_parts $figures $edge]
        set growth [dict get $parts_of growth]
        lappend parts [compare::row [list "output $edge" [fixed $growth $step] \
            [fixed [dict get $parts_of capacitance] $step] [fixed [dict get $parts_of resistance] $step] \
            [share [dict get $parts_of capacitance] $growth] [share [dict get $parts_of resistance] $growth]]]
    }
    return [list [join $lines \n] [join $parts \n]]
}

# Each part sums four figures, each rounded by half a step of its last digit.
proc growth::resolution_text {figures} {
    set bounds {}
    foreach edge {rise fall} {
        set step [resolution $figures $edge]
        lappend bounds [fixed [expr {2.0 * $step}] $step]
    }
    set text "Each delay of a characteriser result carries six significant digits, as ngspice prints them, so each part is known to within two steps of the last digit, that is within [join [lsort -unique $bounds] { and }] ns here."
    if {[resolved $figures]} {
        return "$text The resistance part is larger than that."
    }
    return "$text The resistance part is within that, so at this point we resolve no delay growth from wire resistance."
}

proc growth::resolved {figures} {
    foreach edge {rise fall} {
        if {abs([dict get [wire_parts $figures $edge] resistance]) > 2.0 * [resolution $figures $edge]} {
            return 1
        }
    }
    return 0
}

# Whether lib/ holds the RC figures used here.
proc growth::agreement_text {data figures corner} {
    variable split_cell
    variable agreement
    set largest 0.0
    foreach library {rrsrc rr12t} {
        foreach edge {rise fall} {
            set listed [dict get $data figures $corner $split_cell $library $edge]
            set measured [dict get $figures rc $library $edge]
            set largest [expr {max($largest, abs([ratio $listed $measured "$library $split_cell $edge"] - 1.0))}]
        }
    }
    set bound [format %.2g [expr {100.0 * $agreement}]]
    if {$largest <= $agreement} {
        set text "The RC delays of the split agree with those of lib/ at this point to within $bound%."
        if {![resolved $figures]} {
            append text " As the resistance part is not resolved, this does not show whether lib/ was characterised from RC or from C netlists."
        }
        return $text
    }
    set difference [format %.2g [expr {100.0 * $largest}]]
    return "The RC delays of the split differ from those of lib/ at this point by up to $difference%, so the tables above and this split do not come from the same netlists."
}

# SUPPLY SUMMARY
proc growth::supply {corner} {
    if {![regexp {_(\d+)v(\d+)$} $corner -> volts decimals]} {
        error "corner $corner names no supply"
    }
    return "$volts.$decimals V"
}

# How much wire resistance adds to the delay of each library, as the
# largest share of its C delay over both edges.
proc growth::library_shares {figures} {
    set shares {}
    foreach library {rrsrc rr12t} {
        set highest -Inf
        foreach edge {rise fall} {
            set capacitive [dict get $figures c $library $edge]
            if {$capacitive == 0} {
                error "the C delay of $library, output $edge, is zero"
            }
            set highest [expr {max($highest, ([dict get $figures rc $library $edge] - $capacitive) / double($capacitive))}]
        }
        dict set shares $library "[format %.2g [expr {100.0 * $highest}]]%"
    }
    return $shares
}

# The edge whose resistance part is the largest share of its growth.
proc growth::largest_share {figures} {
    set best ""
    set highest -Inf
    foreach edge {rise fall} {
        set parts [wire_parts $figures $edge]
        if {[dict get $parts growth] == 0} {
            continue
        }
        set value [expr {abs([dict get $parts resistance] / double([dict get $parts growth]))}]
        if {$value > $highest} {
            set highest $value
            set best $edge
        }
    }
    if {$best eq ""} {
        error "no edge of the split has a delay growth"
    }
    set parts [wire_parts $figures $best]
    set effect [expr {[dict get $parts resistance] * [dict get $parts growth] < 0 ? "takes" : "brings"}]
    return [list $best $effect "[format %.0f [expr {100.0 * $highest}]]%"]
}

proc growth::joined {items word} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] $word [lindex $items end]"
}

# One sentence on the supplies at which wire resistance matters.
proc growth::supply_text {figures} {
    set shown {}
    set clauses {}
    set hidden {}
    dict for {corner found} $figures {
        if {![resolved $found]} {
            lappend hidden [supply $corner]
            continue
        }
        set shares [library_shares $found]
        lassign [largest_share $found] edge effect part
        set clause "it adds up to [dict get $shares rrsrc] to the delay of rrsrc and [dict get $shares rr12t] to that of rr12t"
        if {$effect eq "takes"} {
            append clause " and so takes $part off the growth of the output $edge"
        } else {
            append clause " and so brings $part of the growth of the output $edge"
        }
        lappend shown [supply $corner]
        lappend clauses [list [supply $corner] $clause]
    }
    if {![llength $shown]} {
        return "We resolve no delay growth from wire resistance at [joined $hidden or], so at these supplies it does not matter."
    }
    if {[llength $clauses] == 1} {
        set told "where [lindex $clauses 0 1]"
    } else {
        set told "as [join [lmap pair $clauses {lassign $pair volts clause; string cat "at $volts " $clause}] {, and }]"
    }
    if {![llength $hidden]} {
        return "Wire resistance matters at [joined $shown and], $told."
    }
    return "Wire resistance matters at [joined $shown and] only, $told, and at [joined $hidden or] we resolve none of it."
}

# REPORT
proc growth::report {out results} {
    variable root
    variable corners
    variable bounds
    variable bound_corner
    variable split_cell
    variable split_corners
    lassign [provenance::of $root] commit dirty
    set areas [areas [file join $root lef]]
    set data [collect [liberty_paths [file join $root lib]]]
    set over [over_bounds $data $areas $growth::area_only]
    lassign [largest_area $areas [concat $growth::cells $growth::area_only]] area_cell area_ratio
    lassign [largest_delay $data $bound_corner] delay_pick delay_ratio
    lassign $delay_pick delay_cell delay_edge
    set figures [split_figures $results]

    set arguments [list [provenance::shown_path $root $out]]
    set points {}
    foreach corner $split_corners {
        lappend arguments $corner
        foreach kind {rc c} {
            foreach library {rrsrc rr12t} {
                lappend arguments [dict get $figures $corner $kind $library result]
            }
        }
        lassign [point $corner] slew load
        lappend points "$corner ($slew ns, $load pF)"
    }
    set state [provenance::state $dirty]
    if {[catch {exec git -C $root status --porcelain -- lib lef} changes]} {
        error "cannot read the state of lib/ and lef/: $changes"
    }
    if {$changes eq ""} {
        set inputs "The folders lib/ and lef/ had no uncommitted changes."
    } else {
        set inputs "The folders lib/ and lef/ had uncommitted changes, so these figures are not those of commit $commit."
    }
    set lines [list \
        "<!-- Generated by char/growth.tcl; do not edit. -->" \
        "# Growth from rrsrc to rr12t" \
        "" \
        "We compare each rr12t cell with the rrsrc cell it was retargeted from, to see what the 4.08 um template with relaxed rules and doubled contacts costs in area, delay, energy, leakage and input capacitance. The logic cells are compared on the arc from A to Y (to X in buf_2, from A1 in aoi21_1 and oai21_1) at one point of each corner. The tie, fill and tap cells have no arcs and are compared on their area only." \
        "" \
        "This note was written by `tclsh char/growth.tcl report [join $arguments]` at commit $commit, from $state. The figures of the cell pairs are read from the Liberty files lib/rrsrc__CORNER.lib and lib/rr12t__CORNER.lib, and the areas from the LEF files in lef/rrsrc and lef/rr12t. $inputs The make target growth brings the four characteriser results of each corner of the wire split up to date and then runs the script." \
        "" \
        "## Method" \
        "" \
        "Ratios are rr12t over rrsrc. We read the figures at the points of the kit comparison (char/compare.tcl). It has points at tt_025C_1v80 and tt_025C_0v30 only, so we read ss_100C_1v60 at the 1.80 V point and ss_025C_0v30 at the 0.30 V point." \
        "" \
        [compare::row {Corner {Input slew} Load {Point of} Lookup}] \
        [compare::row {--- ---: ---: --- ---}]]
    foreach corner $corners {
        lassign [point $corner] slew load
        lappend lines [compare::row [list $corner "$slew ns" "$load pF" [dict get $growth::point_of $corner] \
            [dict get $data lookup $corner]]]
    }
    lappend lines "" \
        "- Delays are cell_rise and cell_fall of the timing group of pin Y (X) related to pin A (A1). Rise and fall name the output edge. Both libraries measure delay at 50% of the supply and slew from 20% to 80%, and the script checks these thresholds and the units in every Liberty file." \
        "- Switching energy per transition is the mean of rise_power and fall_power of the internal_power group of pin Y (X) related to pin A (A1), with nothing added. Our characteriser takes the load's charge out, so this is the energy of the cell itself." \
        "- Leakage is cell_leakage_power, the mean over input states of the static supply current times the supply." \
        "- Input capacitance is the capacitance of pin A (A1), the mean of its rise_capacitance and fall_capacitance. The characteriser takes them as the input charge over the swing at the middle slew of the grid and the lightest load, so they are not read at the points above." \
        "- Area is the SIZE of the macro in lef/rrsrc and lef/rr12t." \
        "" \
        "## Area" \
        "" \
        [area_table $areas] \
        ""
    foreach corner $corners {
        lassign [point $corner] slew load
        lappend lines "## Figures at $corner" "" \
            "Read at $slew ns input slew and $load pF load." "" \
            [corner_table $data $corner] ""
    }
    lappend lines "## Cells over the bounds" "" \
        "We mark a cell whose area grows by more than a factor of [dict get $bounds area], or whose rise or fall delay grows by more than a factor of [dict get $bounds delay] at $bound_corner." \
        "" \
        [bound_table $data $areas $over $growth::area_only] \
        "" \
        "[bound_text $over] The largest area ratio is [format %.3g $area_ratio], of $area_cell, and the largest delay ratio at $bound_corner is [format %.3g $delay_ratio], of $delay_cell with the output $delay_edge." \
        "" \
        "## Wire capacitance and wire resistance" \
        "" \
        "We split the delay growth of $split_cell at [joined $points and] into a part that wire capacitance brings and a part that wire resistance brings. Each cell of the pair is extracted twice, once with wire resistance and capacitance (RC) and once with capacitance only (C), and each netlist is characterised with char/characterise.tcl at each of these corners. The growth is the target's RC delay less the source's. The resistance part is the target's RC delay less its C delay, less the same difference of the source. The capacitance part is the rest, that is the target's C delay less the source's, so it holds the larger source and drain areas of the target layout as well as its wire capacitance." \
        "" \
        [compare::row {Corner Run Parasitics Netlist {Characteriser result} {Wire resistors}}] \
        [compare::row {--- --- --- --- --- ---:}]
    foreach corner $split_corners {
        foreach kind {rc c} {
            foreach library {rrsrc rr12t} {
                set found [dict get $figures $corner $kind $library]
                lappend lines [compare::row [list $corner "$library [string toupper $kind]" $kind [dict get $found netlist] \
                    [dict get $found result] [dict get $found resistors]]]
            }
        }
    }
    lappend lines "" \
        "The RC netlists come from the library's own extraction, `signoff extract signoff/rrsrc.toml` and `signoff extract signoff/rr12t.toml` with the parasitics those files set, and the C netlists from `tclsh char/growth.tcl extract LAYOUT FOLDER`, which runs `signoff extract extract.toml CELL` in a folder of its own with parasitics = \"c\". Each result was written by `tclsh char/characterise.tcl CELL CORNER NETLIST RESULT`, so both corners simulate the same netlists. The script checks that every RC netlist holds wire resistors and that no C netlist holds one." \
        ""
    foreach corner $split_corners {
        set found [dict get $figures $corner]
        lassign [split_tables $found] split_delays split_parts
        lassign [point $corner] slew load
        lappend lines "### Wire split at $corner" "" \
            "Read at $slew ns input slew and $load pF load." "" \
            $split_delays "" $split_parts "" \
            "[resolution_text $found] [agreement_text $data $found $corner]" ""
    }
    lappend lines [supply_text $figures] \
        "" \
        "## Second simulation" \
        "" \
        "The built test tests/built/growth.test simulates the extracted inv_1 of both libraries again in a bench of its own (tests/cases/growth_bench.sp) at tt, 25 C, 0.30 V, 1500 ns input slew and 0.006 pF load, and compares the output rise delay ratio and the leakage ratio of this report at $bound_corner, and the figures behind them, with it. It runs in the build's tests, not in this script, so this note holds no result of it."

    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
}

proc growth::main {argv} {
    set command [lindex $argv 0]
    switch -- $command {
        report {
            if {[llength $argv] < 2} {
                error "usage: tclsh char/growth.tcl report OUT.md CORNER RC_SOURCE RC_TARGET C_SOURCE C_TARGET ..."
            }
            report [lindex $argv 1] [split_arguments [lrange $argv 2 end]]
        }
        extract {
            if {[llength $argv] != 3} {
                error "usage: tclsh char/growth.tcl extract LAYOUT FOLDER"
            }
            extract {*}[lrange $argv 1 end]
        }
        default {
            error "usage: tclsh char/growth.tcl report|extract ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {growth::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
