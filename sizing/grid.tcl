# Candidates of the sizing study. One column is a cell, an nMOS length and
# a finger count over every pMOS length, and one job runs one column. A cell
# whose starting nMOS length is off the grid gets a column of its own.

namespace eval sizing {
    variable pmos_lengths {0.5 0.6 0.7 0.8 0.9 1.0}
    variable nmos_lengths {0.15 0.25 0.35 0.5}
    variable finger_counts {1 2}
    # Longer pMOS only for a cell whose drawn and extracted points meet the
    # rule nowhere on the grid.
    variable longer {rrsrc__aoi21_1 1.2 rrsrc__oai21_1 1.2}
    variable today {
        rrsrc__inv_1   {pmos_l 1.0 nmos_l 0.4 fingers 1}
        rrsrc__nand2_1 {pmos_l 1.0 nmos_l 0.5 fingers 1}
        rrsrc__nor2_1  {pmos_l 1.0 nmos_l 0.4 fingers 1}
        rrsrc__aoi21_1 {pmos_l 1.0 nmos_l 0.5 fingers 1}
        rrsrc__oai21_1 {pmos_l 1.0 nmos_l 0.5 fingers 1}
    }
    variable supply 0.30
    variable temp 25
    variable rule 50
    # 100 samples a corner would take about an hour at make -j8: a draw
    # reparses every device, about 6 ms each.
    variable samples 50
    variable seed 1
    # The kit comparison's point at tt_025C_0v30
    variable slew 1500
    variable load 0.006
    variable folder build/sizing
}

# The cells the study sizes. inv_2 and buf_2 draw inv_1's devices, and
# conb_1 has no off network to hold a ratio against.
proc sizing::cells {} {
    variable today
    return [dict keys $today]
}

proc sizing::lengths {cell} {
    variable pmos_lengths
    variable longer
    set found $pmos_lengths
    if {[dict exists $longer $cell]} {
        lappend found {*}[dict get $longer $cell]
    }
    return $found
}

# Every column as a dict: cell, nmos_l, fingers, pmos lengths.
proc sizing::columns {} {
    variable nmos_lengths
    variable finger_counts
    variable today
    set found {}
    foreach cell [cells] {
        foreach fingers $finger_counts {
            foreach nmos_l $nmos_lengths {
                lappend found [dict create cell $cell nmos_l $nmos_l fingers $fingers pmos [lengths $cell]]
            }
        }
        set start [dict get $today $cell]
        if {[dict get $start nmos_l] ni $nmos_lengths || [dict get $start fingers] ni $finger_counts} {
            lappend found [dict create cell $cell nmos_l [dict get $start nmos_l] \
                fingers [dict get $start fingers] pmos [lengths $cell]]
        } elseif {[dict get $start pmos_l] ni [lengths $cell]} {
            error "the starting pMOS length of $cell is off the grid"
        }
    }
    foreach column $found {
        if {[min_of [dict get $column pmos]] < $limits::pfet_l_min || [dict get $column nmos_l] < $limits::nfet_l_min} {
            error "column [name $column] has a gate shorter than the model allows"
        }
    }
    return $found
}

proc sizing::min_of {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc sizing::name {column} {
    return "[dict get $column cell]/n[dict get $column nmos_l]_f[dict get $column fingers]"
}

proc sizing::target {column} {
    variable folder
    return $folder/[name $column].tcl
}

# The column of a result path, which must be one of the grid.
proc sizing::column_of {path} {
    if {![regexp {(rrsrc__\w+)/n([0-9.]+)_f([0-9]+)\.tcl$} $path -> cell nmos_l fingers]} {
        error "result path '$path' names no column (CELL/nL_fN.tcl)"
    }
    foreach column [columns] {
        if {[dict get $column cell] eq $cell && [dict get $column nmos_l] eq $nmos_l && [dict get $column fingers] eq $fingers} {
            return $column
        }
    }
    error "$cell with nMOS L $nmos_l and finger count $fingers is not a column of the grid"
}
