# Template lookups and drawing limits. Plain Tcl, so the paint helpers in
# Magic and the unit tests in tclsh share one copy.

namespace eval limits {
    variable here [file dirname [file normalize [info script]]]
    variable model_w_min 0.42   ;# no nfet_01v8_lvt or pfet_01v8_lvt bin below
    variable pfet_l_min  0.35   ;# poly.1b, pfet_01v8_lvt gate length
    variable nfet_l_min  0.15   ;# poly.1a
}

proc limits::load_templates {{path ""}} {
    variable here
    if {$path eq ""} {
        set path [file join $here .. tech templates.tcl]
    }
    if {![file readable $path]} {
        error "template table $path cannot be read"
    }
    namespace eval ::templates {}
    set ::templates::table [dict create]
    uplevel #0 [list source $path]
    return $::templates::table
}

proc limits::template {name} {
    if {![info exists ::templates::table]} {
        load_templates
    }
    if {![dict exists $::templates::table $name]} {
        error "no template named '$name'"
    }
    return [dict get $::templates::table $name]
}

# A missing key or a value that is not a number is an error, never a default.
proc limits::get {template key} {
    if {![dict exists $template $key]} {
        error "template [dict_or $template library ?] has no key '$key'"
    }
    set value [dict get $template $key]
    if {![string is double -strict $value]} {
        error "template [dict_or $template library ?] key '$key' is not a number: '$value'"
    }
    return $value
}

proc limits::dict_or {d key fallback} {
    if {[dict exists $d $key]} {
        return [dict get $d $key]
    }
    return $fallback
}

proc limits::cell_name {template name} {
    if {![dict exists $template library]} {
        error "template has no key 'library'"
    }
    return "[dict get $template library]__$name"
}

# GRID ARITHMETIC
# Coordinates are compared as whole grid steps to keep 0.37 >= 0.37 exact.
proc limits::steps {template value} {
    set grid [get $template grid]
    set exact [expr {$value / $grid}]
    set whole [expr {round($exact)}]
    if {abs($exact - $whole) > 1e-6} {
        error "coordinate $value is off the [format %g $grid] um grid"
    }
    return $whole
}

proc limits::um {template steps} {
    return [format %.3f [expr {$steps * [get $template grid]}]]
}

proc limits::cell_width {template sites} {
    if {![string is integer -strict $sites] || $sites < 1} {
        error "cell width must be a whole number of sites, got '$sites'"
    }
    return [um $template [expr {$sites * [steps $template [get $template site_width]]}]]
}

# DEVICE LIMITS
# x1 x2 span the gate length, y1 y2 the diffusion under it.
proc limits::check_gate {template kind width x1 y1 x2 y2} {
    set edge [steps $template [get $template gate_edge_min]]
    set right [steps $template $width]
    set gx1 [steps $template $x1]
    set gx2 [steps $template $x2]
    set gy1 [steps $template $y1]
    set gy2 [steps $template $y2]
    if {$gx2 <= $gx1 || $gy2 <= $gy1} {
        error "$kind gate $x1 $y1 $x2 $y2 is empty"
    }
    if {$gx1 < $edge} {
        error "$kind gate at x $x1 is closer than [get $template gate_edge_min] um to the left cell edge"
    }
    if {$right - $gx2 < $edge} {
        error "$kind gate at x $x2 is closer than [get $template gate_edge_min] um to the right cell edge at $width"
    }
    variable model_w_min
    if {$gy2 - $gy1 < [steps $template $model_w_min]} {
        error "$kind gate width [um $template [expr {$gy2 - $gy1}]] um is below the model's $model_w_min um"
    }
    switch -- $kind {
        nfet {
            variable nfet_l_min
            if {$gx2 - $gx1 < [steps $template $nfet_l_min]} {
                error "nfet gate length [um $template [expr {$gx2 - $gx1}]] um is below $nfet_l_min um (poly.1a)"
            }
            if {$gy1 < [steps $template [get $template ndiff_bottom_min]]} {
                error "nfet diffusion starts at y $y1, below [get $template ndiff_bottom_min] um"
            }
        }
        pfet {
            variable pfet_l_min
            if {$gx2 - $gx1 < [steps $template $pfet_l_min]} {
                error "pfet gate length [um $template [expr {$gx2 - $gx1}]] um is below $pfet_l_min um (poly.1b)"
            }
            if {$gy2 > [steps $template [get $template pdiff_top_max]]} {
                error "pfet diffusion ends at y $y2, above [get $template pdiff_top_max] um"
            }
            set hvtp [expr {[steps $template [get $template hvtp_bottom]] - [steps $template [get $template hvtp_pfet_space]]}]
            if {$gy2 > $hvtp} {
                error "pfet diffusion ends at y $y2, closer than [get $template hvtp_pfet_space] um to the HVTP strip at [get $template hvtp_bottom] um"
            }
        }
        default {
            error "unknown device kind '$kind'"
        }
    }
    return 1
}

# Diffusion keeps half of difftap.3 from each side edge, so any two
# neighbours in any flip keep the full spacing.
proc limits::check_diff {template width x1 x2} {
    set edge [steps $template [get $template diff_edge_min]]
    if {[steps $template $x1] < $edge} {
        error "diffusion at x $x1 is closer than [get $template diff_edge_min] um to the left cell edge"
    }
    if {[steps $template $width] - [steps $template $x2] < $edge} {
        error "diffusion at x $x2 is closer than [get $template diff_edge_min] um to the right cell edge at $width"
    }
    return 1
}
