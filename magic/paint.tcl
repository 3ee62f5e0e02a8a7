# Paint helpers for cell scripts run in magic -dnull -noconsole with the
# kit's magicrc. Every coordinate is in um, relative to the cell origin.

source [file join [file dirname [file normalize [info script]]] limits.tcl]

namespace eval paint {
    variable template {}
    variable cell ""
    variable width 0
    variable ports {}
    variable outdir ""
    variable sizes {}   ;# device sizes that override a script's own, for the sizing study
}

# DEVICE SIZES
proc paint::size {name default} {
    variable sizes
    if {[dict exists $sizes $name]} {
        return [dict get $sizes $name]
    }
    return $default
}

# Sites for a row whose gates span SPAN um, with an end contact beyond the
# first and the last gate.
proc paint::sites_for {span {template_name source}} {
    set template [limits::template $template_name]
    set site [limits::steps $template [limits::get $template site_width]]
    set contact [limits::steps $template 0.265]   ;# 0.04 of diffusion, a 0.17 cut and 0.055 to the gate
    set side [expr {max([limits::steps $template [limits::get $template gate_edge_min]],
        [limits::steps $template [limits::get $template diff_edge_min]] + $contact)}]
    set needed [expr {[limits::steps $template $span] + 2 * $side}]
    return [expr {($needed + $site - 1) / $site}]
}

proc paint::um {value} {
    return [format %.3f $value]
}

proc paint::begin {name sites {template_name source}} {
    variable template
    variable cell
    variable width
    variable ports
    set template [limits::template $template_name]
    set cell [limits::cell_name $template $name]
    set width [limits::cell_width $template $sites]
    set ports {}
    snap internal
    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0
}

proc paint::at {x1 y1 x2 y2} {
    variable template
    foreach value [list $x1 $y1 $x2 $y2] {
        limits::steps $template $value
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc paint::rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# CONTACTS
# One 0.17 um cut with its lower left corner at x y.
proc paint::cut {layer x y} {
    set size 0.17
    rect $layer $x $y [format %.3f [expr {$x + $size}]] [format %.3f [expr {$y + $size}]]
}

# LI1 WIRING
# li1 around a 0.17 um cut at x y, 0.08 um beyond it in x only (li.5 holds
# in one direction), and a 0.17 um strip from y1 to y2.
proc paint::pad {x y} {
    rect locali [um [expr {$x - 0.08}]] $y [um [expr {$x + 0.25}]] [um [expr {$y + 0.17}]]
}

proc paint::strip {x y1 y2} {
    rect locali $x $y1 [um [expr {$x + 0.17}]] $y2
}

# DEVICES
# Paint the diffusion first, then the gate, so the channel is the lvt type.
proc paint::nfet {x1 y1 x2 y2} {
    variable template
    variable width
    limits::check_gate $template nfet $width $x1 $y1 $x2 $y2
    rect nfetlvt $x1 $y1 $x2 $y2
}

proc paint::pfet {x1 y1 x2 y2} {
    variable template
    variable width
    limits::check_gate $template pfet $width $x1 $y1 $x2 $y2
    rect pfetlvt $x1 $y1 $x2 $y2
}

proc paint::diff {layer x1 y1 x2 y2} {
    variable template
    variable width
    limits::check_diff $template $width $x1 $x2
    rect $layer $x1 $y1 $x2 $y2
}

# TWO INVERTER BRANCHES
# Two stacks of two nFETs and two pFETs share the output contacts at x
# MIDDLE and keep their own supply contacts at the outer ends; one poly band
# joins all six gates. Returns the x of the contacts: output, left and right
# ground, left and right power.
proc paint::inverter_pair {middle nl pl} {
    set n1 [um [expr {$middle - 0.14 - 2 * $nl - 0.21}]]
    set n2 [um [expr {$n1 + $nl}]]
    set n3 [um [expr {$n2 + 0.21}]]
    set n4 [um [expr {$n3 + $nl}]]
    set n5 [um [expr {$middle + 0.14}]]
    set n6 [um [expr {$n5 + $nl}]]
    set n7 [um [expr {$n6 + 0.21}]]
    set n8 [um [expr {$n7 + $nl}]]
    set p1 [um [expr {$middle - 0.14 - $pl}]]
    set p2 [um [expr {$middle - 0.14}]]
    set p3 [um [expr {$middle + 0.14}]]
    set p4 [um [expr {$p3 + $pl}]]
    set gl [um [expr {$n1 - 0.225}]]
    set gr [um [expr {$n8 + 0.055}]]
    set vl [um [expr {$p1 - 0.225}]]
    set vr [um [expr {$p4 + 0.055}]]
    set out [um [expr {$middle - 0.085}]]

    diff ndiff [um [expr {$gl - 0.04}]] 0.37 [um [expr {$gr + 0.21}]] 0.89
    foreach {x1 x2} [list $n1 $n2 $n3 $n4 $n5 $n6 $n7 $n8] {
        rect poly $x1 0.24 $x2 1.10
        nfet $x1 0.37 $x2 0.89
    }
    cut ndiffc $gl 0.545
    cut ndiffc $out 0.545
    cut ndiffc $gr 0.545

    diff pdiff [um [expr {$vl - 0.04}]] 1.56 [um [expr {$vr + 0.21}]] 1.98
    rect poly $p1 1.02 $p2 2.11
    rect poly $p3 1.02 $p4 2.11
    pfet $p1 1.56 $p2 1.98
    pfet $p3 1.56 $p4 1.98
    cut pdiffc $vl 1.685
    cut pdiffc $out 1.685
    cut pdiffc $vr 1.685
    rect poly [um [expr {min($n1, $p1)}]] 0.965 [um [expr {max($n8, $p4)}]] 1.115
    return [dict create out $out ground_left $gl ground_right $gr power_left $vl power_right $vr]
}

# RAILS, WELLS AND IMPLANTS
proc paint::rails {} {
    variable template
    variable width
    set rail [expr {[limits::get $template rail_met1] / 2.0}]
    set li [expr {[limits::get $template rail_li1] / 2.0}]
    set height [limits::get $template height]
    set top [format %.3f [expr {$height + $rail}]]
    set bottom [format %.3f [expr {-$rail}]]

    rect metal1 0 $bottom $width [format %.3f $rail]
    rect metal1 0 [format %.3f [expr {$height - $rail}]] $width $top
    rect locali 0 [format %.3f [expr {-$li}]] $width [format %.3f $li]
    rect locali 0 [format %.3f [expr {$height - $li}]] $width [format %.3f [expr {$height + $li}]]

    set offset [limits::get $template mcon_offset]
    set pitch [limits::get $template mcon_pitch]
    for {set x $offset} {$x < $width} {set x [expr {$x + $pitch}]} {
        set x1 [format %.3f [expr {$x - 0.085}]]
        cut viali $x1 [format %.3f [expr {-0.085}]]
        cut viali $x1 [format %.3f [expr {$height - 0.085}]]
    }

    set overhang [limits::get $template nwell_overhang]
    rect nwell [format %.3f [expr {-$overhang}]] [limits::get $template nwell_bottom] \
        [format %.3f [expr {$width + $overhang}]] [limits::get $template nwell_top]

    hvtp_strip
    label_port VPWR metal1 0 [expr {$height - $rail}] $width $top inout power abutment
    label_port VGND metal1 0 $bottom $width $rail inout ground abutment
}

# Full-width implant bands, so abutted cells never leave implant slivers.
proc paint::implants {bands} {
    variable template
    variable width
    foreach layer {NSDM PSDM} {
        set values {}
        foreach band $bands {
            lassign $band name y1 y2
            if {$name ne $layer} {
                continue
            }
            limits::steps $template $y1
            limits::steps $template $y2
            lappend values 0um ${y1}um ${width}um ${y2}um
        }
        if {[llength $values]} {
            property MASKHINTS_$layer {*}$values
        }
    }
}

proc paint::hvtp_strip {} {
    variable template
    variable width
    set y1 [limits::get $template hvtp_bottom]
    set y2 [limits::get $template hvtp_top]
    limits::steps $template $y1
    limits::steps $template $y2
    property MASKHINTS_HVTP 0um ${y1}um ${width}um ${y2}um
}

proc paint::core_implants {} {
    variable template
    implants [list \
        [list NSDM [limits::get $template nsdm_bottom] [limits::get $template nsdm_top]] \
        [list PSDM [limits::get $template psdm_bottom] [limits::get $template psdm_top]]]
}

# Substrate region under the nFETs, labelled as VNB at the ground rail.
proc paint::body_labels {pwell_top} {
    variable width
    variable template
    rect pwell 0.145 -0.085 [format %.3f [expr {$width - 0.145}]] $pwell_top
    label_port VNB pwell 0.145 -0.085 0.315 0.085 inout ground
    set height [limits::get $template height]
    label_port VPB nwell 0.145 [format %.3f [expr {$height - 0.085}]] 0.315 \
        [format %.3f [expr {$height + 0.085}]] inout power
}

# PINS
proc paint::label_port {name layer x1 y1 x2 y2 class use {shape ""}} {
    variable ports
    at [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
    port $name class $class
    port $name use $use
    if {$shape ne ""} {
        port $name shape $shape
    }
    if {$name ni $ports} {
        lappend ports $name
    }
}

proc paint::pin {name x1 y1 x2 y2 class} {
    label_port $name locali $x1 $y1 $x2 $y2 $class signal
}

# SAVE
# Port indices follow the schematic's order, which the cell script gives.
proc paint::finish {order {class CORE}} {
    variable outdir
    variable cell
    variable width
    variable ports
    variable template
    foreach name $ports {
        if {$name ni $order} {
            error "port $name of $cell is missing from the port order"
        }
    }
    set index 1
    foreach name $order {
        if {$name ni $ports} {
            error "port $name of $cell is not drawn"
        }
        port $name index $index
        incr index
    }
    set height [limits::get $template height]
    property FIXED_BBOX 0um 0um ${width}um ${height}um
    property LEFclass $class
    property LEFsite [dict get $template site]
    property LEFsymmetry "X Y R90"
    select top cell
    box values 0 0 0 0
    set folder $outdir
    if {$folder eq ""} {
        set folder [file join build mag [dict get $template library]]
    }
    file mkdir $folder
    save [file join $folder $cell]
}
