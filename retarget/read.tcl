# Coordinates are kept as whole steps of the 0.005 um grid throughout.

namespace eval retarget {
    variable grid_nm 5   ;# nanometres per grid step
}

# READ
# A layout dict: file, tech, rects (Magic type -> list of x1 y1 x2 y2),
# labels (list of dicts) and properties (name -> value).
proc retarget::read_mag {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path:1: empty file, not a Magic layout"
    }

    set rects [dict create]
    set labels {}
    set properties [dict create]
    set tech ""
    set factor 2
    set section ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        set where "$path:$number"
        if {$number == 1} {
            if {$line ne "magic"} {
                error "$where: not a Magic layout, the first line is '$line'"
            }
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        switch -- $keyword {
            tech {
                expect_count $where $words 2
                set tech [lindex $words 1]
            }
            magscale {
                expect_count $where $words 3
                lassign $words - numerator denominator
                expect_integers $where [list $numerator $denominator]
                if {$numerator <= 0 || $denominator <= 0 || (2 * $numerator) % $denominator != 0} {
                    error "$where: magscale $numerator $denominator is not a whole number of 0.005 um steps"
                }
                set factor [expr {2 * $numerator / $denominator}]
            }
            timestamp {
                expect_count $where $words 2
                expect_integers $where [lrange $words 1 1]
            }
            << {
                if {[llength $words] != 3 || [lindex $words 2] ne ">>"} {
                    error "$where: garbled section line '$line'"
                }
                set section [lindex $words 1]
            }
            rect {
                expect_count $where $words 5
                set box [lrange $words 1 4]
                expect_integers $where $box
                lassign $box x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} {
                    error "$where: empty rectangle '$line'"
                }
                if {$section eq "" || $section in {labels properties end}} {
                    error "$where: rectangle outside a layer section"
                }
                if {$section eq "checkpaint"} {
                    continue
                }
                set scaled {}
                foreach value $box {
                    lappend scaled [expr {$value * $factor}]
                }
                dict lappend rects $section $scaled
            }
            flabel - rlabel {
                if {$section ne "labels"} {
                    error "$where: label outside the labels section"
                }
                # A sticky label, which keeps its layer, carries an s after it.
                set count [expr {$keyword eq "flabel" ? 13 : 8}]
                if {[lindex $words 2] eq "s"} {
                    set words [lreplace $words 2 2]
                }
                expect_count $where $words $count
                set box [lrange $words 2 5]
                expect_integers $where $box
                set scaled {}
                foreach value $box {
                    lappend scaled [expr {$value * $factor}]
                }
                lappend labels [dict create layer [lindex $words 1] box $scaled \
                    text [lindex $words end] port 0 index 0 class "" use "" shape "" line $number]
            }
            port {
                if {$section ne "labels" || ![llength $labels]} {
                    error "$where: port line without its label"
                }
                if {[llength $words] < 3 || [llength $words] > 6} {
                    error "$where: garbled port line '$line'"
                }
                expect_integers $where [lrange $words 1 1]
                set label [lindex $labels end]
                dict set label port 1
                dict set label index [lindex $words 1]
                foreach word [lrange $words 3 end] {
                    switch -- $word {
                        signal - power - ground - clock - analog { dict set label use $word }
                        input - output - tristate - feedthrough { dict set label class $word }
                        bidirectional { dict set label class inout }
                        abutment - ring { dict set label shape $word }
                        default { error "$where: unknown port word '$word'" }
                    }
                }
                lset labels end $label
            }
            string - integer - double - dimension {
                # Magic types a property by its first word; the value is read
                # the same way, and only the names below are used.
                if {$section ne "properties"} {
                    error "$where: property outside the properties section"
                }
                if {[llength $words] < 3} {
                    error "$where: garbled property line '$line'"
                }
                set name [lindex $words 1]
                set value [lrange $words 2 end]
                if {[string match MASKHINTS_* $name] || $name eq "FIXED_BBOX"} {
                    if {[llength $value] % 4 != 0} {
                        error "$where: $name does not hold whole boxes"
                    }
                    expect_integers $where $value
                    set scaled {}
                    foreach number_value $value {
                        lappend scaled [expr {$number_value * $factor}]
                    }
                    set value $scaled
                }
                dict set properties $name $value
            }
            use - transform - box {
                error "$where: subcells are not supported by the retargeter"
            }
            default {
                error "$where: cannot parse '$line'"
            }
        }
    }
    if {$section ne "end"} {
        error "$path:$number: the file ends before '<< end >>'"
    }
    if {$tech ne "sky130A"} {
        error "$path: technology '$tech' is not sky130A"
    }
    if {![dict exists $properties FIXED_BBOX]} {
        error "$path: no FIXED_BBOX property, so the cell width is unknown"
    }
    return [dict create file $path rects $rects labels $labels properties $properties]
}

proc retarget::expect_count {where words count} {
    if {[llength $words] != $count} {
        error "$where: expected $count fields, found [llength $words]"
    }
}

proc retarget::expect_integers {where values} {
    foreach value $values {
        if {![string is integer -strict $value]} {
            error "$where: '$value' is not an integer"
        }
    }
}

# CUT RULES FROM THE KIT
# The squares-grid operation of the licon and mcon layers of the gdsii
# cifoutput style, in grid steps: border size separation.
proc retarget::cut_rules {{techfile ""}} {
    variable cut_rules
    variable grid_nm
    set kit [expr {$techfile eq ""}]
    if {$kit && [info exists cut_rules]} {
        return $cut_rules
    }
    if {$kit} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, so the kit's Magic tech file cannot be read"
        }
        set techfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    }
    if {![file readable $techfile]} {
        error "$techfile cannot be read"
    }
    set channel [open $techfile]
    set lines [split [read $channel] \n]
    close $channel

    set wanted {CONT allcont MCON mcon}
    set found [dict create]
    set state before
    set layer ""
    set scale ""
    set limit 1
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        switch -- $state {
            before {
                if {$keyword eq "cifoutput"} {
                    set state section
                }
            }
            section {
                if {$keyword eq "style"} {
                    set state style
                }
            }
            style {
                switch -- $keyword {
                    style - end { break }
                    scalefactor {
                        if {[lindex $words 2] ne "nanometers"} {
                            error "$techfile: the cifoutput scale is not in nanometers"
                        }
                        set scale [lindex $words 1]
                    }
                    gridlimit { set limit [lindex $words 1] }
                    layer - templayer { set layer [lrange $words 1 2] }
                    squares-grid {
                        lassign $layer name types
                        if {[dict exists $wanted $name] && [dict get $wanted $name] eq $types} {
                            dict set found $name [lrange $words 1 end]
                        }
                    }
                }
            }
        }
    }
    if {$scale eq ""} {
        error "$techfile: no cifoutput style with a scale factor"
    }
    set rules [dict create]
    foreach name {CONT MCON} {
        if {![dict exists $found $name]} {
            error "$techfile: no squares-grid for the $name layer"
        }
        lassign [dict get $found $name] border size separation gridx
        if {$gridx eq "" || $gridx < $limit} {
            set gridx $limit
        }
        foreach value [list $border $size $separation $gridx] {
            if {![string is integer -strict $value] || $value % $grid_nm != 0} {
                error "$techfile: $name squares-grid value '$value' is off the [expr {$grid_nm / 1000.0}] um grid"
            }
        }
        dict set rules $name [dict create border [expr {$border / $grid_nm}] size [expr {$size / $grid_nm}] \
            separation [expr {$separation / $grid_nm}] grid [expr {$gridx / $grid_nm}]]
    }
    if {$kit} {
        set cut_rules $rules
    }
    return $rules
}
