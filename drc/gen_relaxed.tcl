# Usage: tclsh drc/gen_relaxed.tcl ?DECK?
# Writes the relaxed-rule KLayout deck (drc/relaxed.drc unless DECK is
# given) from tech/rules.tcl: every row at its kit value plus its margin.

namespace eval relaxed {
    variable here [file dirname [file normalize [info script]]]

    # The kit's GDS layer and datatype of each base layer of the table.
    variable gds {
        diff  {65 20}
        tap   {65 44}
        poly  {66 20}
        licon {66 44}
        li1   {67 20}
        mcon  {67 44}
        met1  {68 20}
        nwell {64 20}
        nsdm  {93 44}
        psdm  {94 20}
        lvtn  {125 44}
        npc   {95 20}
    }
}
source [file join [file dirname $relaxed::here] tech rules.tcl]

proc relaxed::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# LAYERS
# Base layers from the margin table, then the derived layers of the table
# in an order where each follows the layers it is made of.
proc relaxed::layer_lines {} {
    variable gds
    set lines {}
    foreach layer [dict keys $rules::margin] {
        if {![dict exists $gds $layer]} {
            error "base layer '$layer' of the margin table has no GDS layer in the generator"
        }
        lassign [dict get $gds $layer] number datatype
        lappend lines "$layer = polygons($number, $datatype)"
    }
    set defined [dict keys $rules::margin]
    set pending [dict keys $rules::derived]
    while {[llength $pending]} {
        set left {}
        foreach layer $pending {
            set expression [dict get $rules::derived $layer]
            lassign $expression operator first second
            if {$operator ni {and or} || [llength $expression] != 3} {
                error "derived layer '$layer' is garbled: $expression"
            }
            if {$first in $defined && $second in $defined} {
                lappend lines "$layer = $first.${operator}($second)"
                lappend defined $layer
            } else {
                lappend left $layer
            }
        }
        if {[llength $left] == [llength $pending]} {
            error "derived layers [join $left {, }] refer to a layer that is never defined"
        }
        set pending $left
    }
    return $lines
}

# CHECKS
# Each check is a list of Ruby lines whose last one is the marker layer.
# A device row is a transistor dimension at the kit value: on diff the
# channel width (gate edges that are poly edges), on poly the poly width,
# on a gate layer the channel length (gate edges that are diff edges).
proc relaxed::device_check {row} {
    set rule [dict get $row rule]
    set layer [dict get $row layer]
    set value [dict get $row relaxed]
    set bases [rules::bases $layer]
    if {$layer eq "poly"} {
        return [list "poly.width($value, euclidian)"]
    }
    if {$layer eq "diff"} {
        return [list "gate.edges.and(poly.edges).with_length(nil, $value)"]
    }
    if {[llength $bases] > 1 && [lrange $bases 0 1] eq {poly diff}} {
        return [list "$layer.edges.and(diff.edges).with_length(nil, $value)"]
    }
    error "rule $rule: the deck cannot express a device row on layer '$layer'"
}

proc relaxed::check {row} {
    set rule [dict get $row rule]
    set layer [dict get $row layer]
    set to [dict get $row to]
    set value [dict get $row relaxed]
    switch -- [dict get $row kind] {
        width {
            return [list "$layer.width($value, euclidian)"]
        }
        spacing {
            if {$to eq ""} {
                return [list "$layer.space($value, euclidian)"]
            }
            return [list "$layer.separation($to, $value, euclidian)"]
        }
        enclosure {
            # An enclosing check sees neither an inner shape that crosses the
            # outer edge nor an edge of it on the outer edge, so the part
            # outside, and for an all-round rule a shared edge, is a marker
            # too. They are joined unmerged, so each marker counts once.
            set outside "$to.interacting($layer).not($layer)"
            switch -- [dict get $row sides] {
                all {
                    return [list "($layer.enclosing($to, $value, euclidian).polygons + $outside\
                        + $to.edges.and($layer.edges).extended_in(1.dbu))"]
                }
                direction {
                    # a cut fails when one side in x and one side in y fall short
                    return [list "short = $layer.enclosing($to, $value, projection).second_edges" \
                        "($to.interacting(short.with_angle(90)).interacting(short.with_angle(0)) + $outside)"]
                }
                adjacent {
                    # as the kit writes li.5 and m1.5: two short sides that meet at a corner
                    return [list "short = $layer.enclosing($to, $value, projection).second_edges" \
                        "($to.interacting(short.width(angle_limit(100.0), 1.dbu).polygons(1.dbu)) + $outside)"]
                }
            }
        }
        extension {
            # the edges of the inner layer that the outer one runs on past
            return [list "$layer.edges.enclosing($to.edges.not($layer.edges), $value, projection)"]
        }
        size {
            return [list "$layer.merged.non_rectangles.or($layer.merged.without_bbox_width($value)).or($layer.merged.without_bbox_height($value))"]
        }
        device {
            return [device_check $row]
        }
    }
    error "rule $rule: the deck cannot express a [dict get $row kind] row"
}

proc relaxed::describe {row} {
    set rule [dict get $row rule]
    set text "$rule : [dict get $row kind] [dict get $row layer]"
    if {[dict get $row to] ne ""} {
        append text " to [dict get $row to]"
    }
    if {[dict get $row sides] ne ""} {
        append text " sides [dict get $row sides]"
    }
    append text " : [dict get $row relaxed] um"
    if {[dict get $row margin] > 0} {
        append text " (kit [dict get $row kit] + [dict get $row margin])"
    } else {
        append text " (kit value, no margin)"
    }
    return $text
}

# DECK
proc relaxed::deck {} {
    set lines {}
    lappend lines "# Generated by drc/gen_relaxed.tcl from tech/rules.tcl; do not edit."
    lappend lines "# Usage: klayout -b -r drc/relaxed.drc -rd input=GDS -rd top_cell=CELL -rd report=LYRDB ?-rd thr=N?"
    lappend lines ""
    lappend lines "source(\$input, \$top_cell)"
    lappend lines "report([quote "riserows relaxed rules"], \$report)"
    lappend lines "deep"
    lappend lines "threads(\$thr ? \$thr.to_i : 1)"
    lappend lines ""
    lappend lines "# LAYERS"
    lappend lines {*}[layer_lines]
    lappend lines ""
    lappend lines "# RULES AT KIT VALUE PLUS MARGIN"
    foreach row [rules::rows] {
        set rule [dict get $row rule]
        set steps [check $row]
        lappend lines {*}[lrange $steps 0 end-1]
        lappend lines "[lindex $steps end].output([quote $rule], [quote [describe $row]])"
    }
    return [join $lines \n]\n
}

proc relaxed::write {path} {
    set text [deck]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $relaxed::here relaxed.drc]}]
    if {[catch {relaxed::write $out} message]} {
        puts stderr "gen_relaxed: $message"
        exit 1
    }
}
