# Usage: tclsh sizing/drawn.tcl run CELL PMOS_L NMOS_L BENCH RESULT
# Draws one point of the study with the cell's own paint script, extracts it
# with signoff extract and takes the study's figures again on the extracted
# netlist. One nMOS finger only: the paint scripts draw no second finger.

source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join $sizing::here choose.tcl]
source [file join $supply::root char extract.tcl]

namespace eval sizing {
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}

# The hand-written schematic with the drawn lengths.
proc sizing::drawn_schematic {cell pmos_l nmos_l} {
    set lines {}
    foreach line [split [string trimright [char::read_file [file join $supply::root cdl rrsrc $cell.cdl]] \n] \n] {
        foreach {model length} [list pfet_01v8_lvt $pmos_l nfet_01v8_lvt $nmos_l] {
            if {[string match "*sky130_fd_pr__$model *" $line]} {
                if {![regsub {\ml=[0-9.]+} $line "l=$length" line]} {
                    error "$cell.cdl: no l= on '$line'"
                }
            }
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

# Width in sites from the FIXED_BBOX that paint::finish writes.
proc sizing::drawn_sites {mag} {
    if {![regexp -line {^string FIXED_BBOX 0 0 (\d+) (\d+)$} [char::read_file $mag] -> width height]} {
        error "$mag has no FIXED_BBOX"
    }
    set template [limits::template source]
    set site [limits::steps $template [limits::get $template site_width]]
    if {$width % $site} {
        error "$mag is [expr {$width * 0.005}] um wide, not a whole number of sites"
    }
    return [expr {$width / $site}]
}

proc sizing::draw {cell pmos_l nmos_l work} {
    set short [string map {rrsrc__ ""} $cell]
    set mag_dir [file join $work mag]
    file mkdir $mag_dir
    exec magic -dnull -noconsole -rcfile $sizing::magicrc [file join $supply::root magic build_cell.tcl] \
        [file join $supply::root cells rrsrc $short.tcl] $mag_dir [list pl $pmos_l nl $nmos_l] \
        </dev/null >[file join $work magic.log] 2>@1
    set mag [file join $mag_dir $cell.mag]
    if {![file exists $mag]} {
        error "$cell at pMOS L $pmos_l, nMOS L $nmos_l: Magic wrote no layout (see $work/magic.log)"
    }

    write [file join $work $cell.cdl] [drawn_schematic $cell $pmos_l $nmos_l]
    if {[catch {extract::alone $cell rrsrc $mag_dir $work [file join $work root] c} extracted]} {
        error "$cell at pMOS L $pmos_l, nMOS L $nmos_l: $extracted"
    }
    return [list $mag $extracted]
}

# The study resizes through two parameters that its netlists read back from
# two resistors. The extracted cell ignores them, so they hold the drawn
# lengths and the read-back stays true.
proc sizing::drawn_netlist {extracted pmos_l nmos_l} {
    return [join [list "* extracted cell, sizes fixed by the layout" \
        ".param pmos_l=$pmos_l nmos_l=$nmos_l" \
        "rsizing_pmos_l sizing_pmos_l 0 {pmos_l}" \
        "rsizing_nmos_l sizing_nmos_l 0 {nmos_l}" \
        [string trimright [char::read_file $extracted] \n]] \n]\n
}

proc sizing::run_drawn {cell pmos_l nmos_l bench_path result} {
    variable samples
    variable seed
    variable rule
    set work [file normalize "[file rootname $result].work"]
    file delete -force $work
    file mkdir $work
    lassign [draw $cell $pmos_l $nmos_l $work] mag extracted
    set netlist [file join $work netlist.spice]
    write $netlist [drawn_netlist $extracted $pmos_l $nmos_l]

    set column [dict create cell $cell nmos_l $nmos_l fingers 1 pmos [list $pmos_l]]
    set bench [bench $bench_path $cell]
    set searches {}
    foreach process $supply::processes {
        set found [dict get [corner $column $process $netlist $work] $pmos_l]
        dict set searches $process [dict get $found search]
        if {$process eq "tt"} {
            set low $found
        }
    }
    set candidate [dict create cell $cell pmos_l $pmos_l nmos_l $nmos_l fingers 1 \
        {*}[width $cell $pmos_l $nmos_l 1] drawn_sites [drawn_sites $mag] \
        rows [dict create n [row $cell n 1] p [row $cell p 1]] \
        supply [dict merge $searches [list all [supply::worst $searches]]] \
        functional [dict get $low functional] faults [dict get $low faults] leakage [dict get $low leakage]]
    if {[dict exists $low delay]} {
        dict set candidate delay [dict get $low delay]
    }
    foreach process {tt ss} {
        set figures [dict get [mismatch $column $process $netlist $bench $work] $pmos_l]
        dict set candidate ratios $process [dict get $figures nominal]
        dict set candidate mc $process [dict remove $figures nominal]
    }

    lassign [provenance::of $supply::root] commit dirty
    set figures [dict create column drawn samples $samples seed $seed rule $rule \
        supply $sizing::supply temp $sizing::temp coefficients [mc::coefficients] \
        commit $commit dirty $dirty candidates [list $candidate]]
    set channel [open $result w]
    puts $channel "# Written by sizing/drawn.tcl."
    puts $channel [list set figures $figures]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] ne "run" || [llength $argv] != 6} {
        puts stderr "usage: tclsh sizing/drawn.tcl run CELL PMOS_L NMOS_L BENCH RESULT"
        exit 1
    }
    if {[catch {sizing::run_drawn {*}[lrange $argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
