# sky130A rules used by the cells, with the retargeter's margin per layer.
# Each row: rule layer kind kit_value ?key value ...?
# kind is width, spacing, enclosure, extension, size or device. The keys are
#   to LAYER    the second layer of a two-layer rule (spacing to, enclosure of,
#               extension beyond)
#   sides SIDES where an enclosure applies: all (every side), direction (both
#               sides along one axis, either axis) or adjacent (two sides that
#               meet at a corner)
#   fixed REASON  no margin, with the reason
#   margin VALUE  a margin of its own instead of the layer's
#   deck NAMES  the names the kit's KLayout deck gives the same rule
# A layer is a base layer of the margin table or a derived layer below.

namespace eval rules {
    variable margin {
        diff   0.02
        tap    0.02
        poly   0.02
        licon  0.02
        li1    0.02
        mcon   0.02
        met1   0.03
        nwell  0.05
        nsdm   0.02
        psdm   0.02
        lvtn   0.02
        npc    0.02
    }

    # DERIVED LAYERS
    # Each is an operation on base or derived layers. A derived layer takes
    # the margin of its first base layer, except npc, which is a base layer
    # that Magic grows from the poly licon.
    variable derived {
        gate       {and poly diff}
        pfetgate   {and gate psdm}
        ndiffusion {and diff nsdm}
        pdiffusion {and diff psdm}
        ntap       {and tap nsdm}
        difftap    {or diff tap}
        polylicon  {and licon poly}
        difflicon  {and licon diff}
    }

    # ct.4 has a kit value of 0 because the kit asks only that li1 covers
    # each mcon. licon.9 is the rule as Magic's DRC checks it, a poly licon
    # to p+ diffusion at licon.9 plus psd.5a (0.11 + 0.125 um). The kit's
    # KLayout deck has no rule of that name.
    variable table {
        {difftap.1  difftap    width     0.15  deck {difftap.1_a difftap.1_b difftap.1_c}}
        {difftap.2  diff       device    0.42 fixed "transistor width is a device parameter that the retargeter never changes"}
        {difftap.3  difftap    spacing   0.27}
        {difftap.8  nwell      enclosure 0.18  to pdiffusion sides all}
        {difftap.9  nwell      spacing   0.34  to ndiffusion}
        {difftap.10 nwell      enclosure 0.18  to ntap sides all}
        {difftap.11 tap        spacing   0.13  to nwell}
        {poly.1a    poly       device    0.15 fixed "gate length is a device parameter that the retargeter never changes"}
        {poly.1b    pfetgate   device    0.35 fixed "pfet_01v8_lvt gate length is a device parameter that the retargeter never changes"}
        {poly.2     poly       spacing   0.21}
        {poly.4     poly       spacing   0.075 to diff}
        {poly.7     diff       extension 0.25  to gate}
        {poly.8     poly       extension 0.13  to gate}
        {licon.1    licon      size      0.17 fixed "licon cuts are exactly 0.17 um square" deck licon.3}
        {licon.2    licon      spacing   0.17}
        {licon.4    difflicon  spacing   0.09  to npc}
        {licon.5a   diff       enclosure 0.04  to difflicon sides all}
        {licon.5c   diff       enclosure 0.06  to difflicon sides direction}
        {licon.7    tap        enclosure 0.12  to licon sides direction}
        {licon.8    poly       enclosure 0.05  to polylicon sides all}
        {licon.8a   poly       enclosure 0.08  to polylicon sides direction}
        {licon.9    polylicon  spacing   0.235 to pdiffusion}
        {licon.11   difflicon  spacing   0.055 to gate}
        {licon.14   polylicon  spacing   0.19  to diff}
        {npc.1      npc        width     0.27}
        {npc.2      npc        spacing   0.27}
        {li.1       li1        width     0.17}
        {li.3       li1        spacing   0.17}
        {li.5       li1        enclosure 0.08  to licon sides direction}
        {ct.1       mcon       size      0.17 fixed "mcon cuts are exactly 0.17 um square and the rule sets a maximum" deck {ct.1_a ct.1_b}}
        {ct.2       mcon       spacing   0.19}
        {ct.4       li1        enclosure 0     to mcon sides all}
        {m1.1       met1       width     0.14}
        {m1.2       met1       spacing   0.14}
        {m1.4       met1       enclosure 0.03  to mcon sides all deck 791_m1.4}
        {m1.5       met1       enclosure 0.06  to mcon sides direction}
        {nsd.5a     nsdm       enclosure 0.125 to ndiffusion sides all}
        {psd.5a     psdm       enclosure 0.125 to pdiffusion sides all}
        {nsd.1      nsdm       width     0.38  deck nsdm.2}
        {nsd.2      nsdm       spacing   0.38  deck nsdm.1}
        {psd.1      psdm       width     0.38  deck psdm.2}
        {psd.2      psdm       spacing   0.38  deck psdm.1}
        {lvtn.1a    lvtn       width     0.38}
        {lvtn.2     lvtn       spacing   0.38}
        {lvtn.3a    lvtn       spacing   0.36  to gate}
        {lvtn.4b    lvtn       enclosure 0.18  to gate sides all}
        {lvtn.9     lvtn       spacing   0.74  to gate}
        {nwell.1    nwell      width     0.84}
        {nwell.2a   nwell      spacing   1.27}
    }

    # KIT DECK RULES WITHOUT A ROW
    # Rules of the kit's KLayout deck on the layers the cells draw that the
    # table does not hold, each with the reason. A name may be a glob.
    variable not_used {
        nwell.6           "enclosure of an nwell hole by deep nwell; the cells draw no deep nwell"
        nwell.9           "high-voltage nwell; the cells draw no high-voltage marker"
        hvtp.1            "the rr12t template draws no HVTP; the rrsrc strip is checked at kit value by the kit deck"
        hvtp.2            "the rr12t template draws no HVTP; the rrsrc strip is checked at kit value by the kit deck"
        hvtr.2            "HVTR to HVTP; the cells draw no HVTR"
        hvtr.2_a          "HVTR over HVTP; the cells draw no HVTR"
        poly.3            "poly spacing inside areaid:ce; the cells draw no core marker"
        nsdm.3            "nsdm width across areaid:ce; the cells draw no core marker"
        nsdm.4            "nsdm spacing across areaid:ce; the cells draw no core marker"
        nsdm.5            "nsdm width inside areaid:ce; the cells draw no core marker"
        nsdm.6            "nsdm spacing inside areaid:ce; the cells draw no core marker"
        nsdm.6a           "nsdm spacing inside areaid:ce; the cells draw no core marker"
        psdm.3            "psdm width across areaid:ce; the cells draw no core marker"
        psdm.4            "psdm spacing across areaid:ce; the cells draw no core marker"
        psdm.5            "psdm width inside areaid:ce; the cells draw no core marker"
        psdm.6            "psdm spacing inside areaid:ce; the cells draw no core marker"
        psdm.6a           "psdm spacing inside areaid:ce; the cells draw no core marker"
        licon.6           "npc enclosure of a poly licon inside areaid:ce; the cells draw no core marker"
        li.7              "li1 spacing inside areaid:ce; the cells draw no core marker"
        li.8              "li1 width inside areaid:ce; the cells draw no core marker"
        nsdm_psdm_overlap "nsdm and psdm both over diffusion: an overlap with no distance for a margin; the kit deck checks it"
        licon.4_a         "a diffusion licon under npc: an overlap with no distance for a margin; the kit deck checks it"
        licon.5           "a licon over both poly and diffusion: an overlap with no distance for a margin; the kit deck checks it"
        li.6              "a minimum area, not a distance; the margin applies to spacing, enclosure and wire width; the kit deck checks it"
        m1.6              "a minimum area, not a distance; the margin applies to spacing, enclosure and wire width; the kit deck checks it"
        m1.7              "a minimum area of a hole in met1; the cells draw no met1 hole"
        m1.3ab            "spacing to met1 wider than 3 um; the cells draw no met1 that wide"
        m1.4a             "met1 enclosure of mcon in the kit's named memory cells only"
        m1.4a_a           "met1 over mcon in the kit's named memory cells only"
        m1.x              "floating met1, not a distance; the kit deck's run leaves it off"
        ct.3              "ring-shaped mcon of a seal ring; the cells draw none"
        ct.3_a            "ring-shaped mcon of a seal ring; the cells draw none"
        ct.3_b            "ring-shaped mcon of a seal ring; the cells draw none"
        via.4a            "met1 enclosure of via; the cells draw nothing above met1"
        via.4a_a          "met1 over via; the cells draw nothing above met1"
        via.5a            "met1 enclosure of via; the cells draw nothing above met1"
        m2.5              "met2 enclosure of via; the cells draw nothing above met1"
        via2.5            "met3 enclosure of via2; the cells draw nothing above met1"
        via3.5            "met3 enclosure of via3; the cells draw nothing above met1"
        *_OFFGRID         "vertex on the 0.005 um grid, not a distance; the retargeter writes on that grid and the kit deck checks it"
        *_angle           "edge angle, not a distance; the retargeter writes rectangles and the kit deck checks it"
    }
}

# The base layers behind a layer name, first operand first.
proc rules::bases {layer {depth 0}} {
    variable margin
    variable derived
    if {$depth > 8} {
        error "derived layer '$layer' refers to itself"
    }
    if {[dict exists $margin $layer]} {
        return [list $layer]
    }
    if {![dict exists $derived $layer]} {
        error "layer '$layer' is neither a base layer with a margin nor a derived layer"
    }
    set expression [dict get $derived $layer]
    lassign $expression operator first second
    if {$operator ni {and or} || [llength $expression] != 3} {
        error "derived layer '$layer' is garbled: $expression"
    }
    return [concat [bases $first [expr {$depth + 1}]] [bases $second [expr {$depth + 1}]]]
}

# One row as a dict, with its margin and relaxed value.
proc rules::row {id} {
    variable table
    variable margin
    foreach entry $table {
        if {[lindex $entry 0] ne $id} {
            continue
        }
        return [parse $entry]
    }
    error "no rule '$id' in the table"
}

proc rules::parse {entry} {
    variable margin
    lassign $entry rule layer kind value
    set options [lrange $entry 4 end]
    if {[llength $entry] < 4 || [llength $options] % 2 != 0} {
        error "rule $rule has a garbled row: $entry"
    }
    if {$kind ni {width spacing enclosure extension size device}} {
        error "rule $rule has a garbled row: unknown kind '$kind'"
    }
    if {![string is double -strict $value] || $value < 0} {
        error "rule $rule has a garbled row: value '$value' is not a distance"
    }
    set to ""
    set sides ""
    set fixed 0
    set reason ""
    set own ""
    set deck ""
    foreach {key option} $options {
        switch -- $key {
            to     { set to $option }
            sides  { set sides $option }
            fixed  { set fixed 1; set reason $option }
            margin { set own $option }
            deck   { set deck $option }
            default { error "rule $rule has a garbled row: $entry" }
        }
    }

    # TWO-LAYER RULES
    if {$kind in {enclosure extension} && $to eq ""} {
        error "rule $rule is a two-layer $kind rule given with one layer"
    }
    if {$to ne ""} {
        if {$kind in {width size device}} {
            error "rule $rule is a $kind rule and takes one layer, not a second layer '$to'"
        }
        bases $to
    }
    if {$kind eq "enclosure"} {
        if {$sides eq ""} {
            error "rule $rule is an enclosure and does not give its sides"
        }
        if {$sides ni {all direction adjacent}} {
            error "rule $rule has a garbled row: sides '$sides'"
        }
    } elseif {$sides ne ""} {
        error "rule $rule is a $kind rule and cannot give sides"
    }

    # MARGIN
    if {$kind in {size device} && !$fixed} {
        error "rule $rule is a $kind rule and must carry no margin"
    }
    if {$fixed} {
        if {[string trim $reason] eq ""} {
            error "rule $rule carries no margin but gives no reason"
        }
        if {$own ne ""} {
            error "rule $rule is fixed and cannot carry a margin"
        }
        set extra 0.0
    } elseif {$own ne ""} {
        if {![string is double -strict $own] || $own <= 0} {
            error "rule $rule has a garbled row: margin '$own'"
        }
        set extra $own
    } elseif {[dict exists $margin $layer]} {
        set extra [dict get $margin $layer]
    } else {
        if {[catch {bases $layer} found]} {
            error "rule $rule names layer '$layer', which has no margin"
        }
        set extra [dict get $margin [lindex $found 0]]
    }
    return [dict create rule $rule layer $layer kind $kind kit $value to $to sides $sides \
        margin $extra relaxed [format %.3f [expr {$value + $extra}]] reason $reason deck $deck]
}

proc rules::ids {} {
    variable table
    set ids {}
    foreach entry $table {
        lappend ids [lindex $entry 0]
    }
    return $ids
}

# Every row parsed, so a garbled table fails before any of it is used.
proc rules::rows {} {
    set rows {}
    foreach id [ids] {
        lappend rows [row $id]
    }
    return $rows
}
