# Usage: tclsh block/platform.tcl -flow FLOW_HOME -out FOLDER -site SITE.lef
#            -lef FOLDER -gds FOLDER -lib LIBERTY -cells {NAME ...}
# Builds the rr12t platform folder from the installed sky130hd platform.
namespace eval platform {
    variable tap_distance 14
    variable pitch_y 4.08
    # Kit files taken over unchanged
    variable copied {fastroute.tcl setRC.tcl sky130hd.lyp rcx_patterns.rules}
    variable needed {config.mk lef/sky130_fd_sc_hd.tlef pdn.tcl make_tracks.tcl sky130hd.lyt}
}

proc platform::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc platform::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc platform::options {arguments} {
    set keys {-flow -out -site -lef -gds -lib -cells}
    if {[llength $arguments] % 2} {
        error "usage: platform.tcl -flow FLOW_HOME -out FOLDER -site SITE.lef -lef FOLDER -gds FOLDER -lib LIBERTY -cells {NAME ...}"
    }
    set values {}
    foreach {key value} $arguments {
        if {$key ni $keys} {
            error "unknown option $key"
        }
        dict set values $key $value
    }
    foreach key $keys {
        if {![dict exists $values $key] || [dict get $values $key] eq ""} {
            error "option $key is missing"
        }
    }
    return $values
}

# SOURCES
# Every file is looked for before anything is written.
proc platform::sources {values} {
    variable copied
    variable needed
    set kit [file join [dict get $values -flow] platforms sky130hd]
    if {![file isdirectory $kit]} {
        error "FLOW_HOME [dict get $values -flow] has no sky130hd platform (no folder $kit)"
    }
    foreach name [concat $needed $copied] {
        if {![file readable [file join $kit $name]]} {
            error "the sky130hd platform lacks $name"
        }
    }
    set views {}
    foreach cell [dict get $values -cells] {
        foreach {kind folder} [list lef [dict get $values -lef] gds [dict get $values -gds]] {
            set path [file join $folder rr12t__$cell.$kind]
            if {![file readable $path]} {
                error "rr12t view missing: $path"
            }
            dict lappend views $kind $path
        }
    }
    foreach key {-site -lib} {
        if {![file readable [dict get $values $key]]} {
            error "rr12t view missing: [dict get $values $key]"
        }
    }
    return [list $kit $views]
}

# TECHNOLOGY LEF
# The rr12t site goes in beside the kit's sites, ahead of the first layer.
proc platform::technology {tlef site} {
    if {![regexp {(?w)^SITE rr12t$.*?^END rr12t$} $site block]} {
        error "no SITE rr12t in the site LEF"
    }
    set at [string first "\nLAYER " $tlef]
    if {$at < 0} {
        error "the kit's technology LEF has no LAYER"
    }
    return "[string range $tlef 0 $at]$block\n\n[string range $tlef [expr {$at + 1}] end]"
}

# MERGED CELL LEF
# One header, then every MACRO of every file.
proc platform::merged {paths} {
    set header ""
    set macros {}
    foreach path $paths {
        set text [read_file $path]
        set first [string first "\nMACRO " $text]
        if {$first < 0} {
            error "$path holds no MACRO"
        }
        if {$header eq ""} {
            set header [string range $text 0 $first]
        }
        set last [string last "\nEND LIBRARY" $text]
        if {$last < $first} {
            error "$path has no END LIBRARY"
        }
        lappend macros [string trim [string range $text [expr {$first + 1}] $last]]
    }
    return "$header[join $macros \n\n]\nEND LIBRARY\n"
}

# TRACKS
# li1 and met1 on the rr12t grid, the upper layers as the kit has them.
proc platform::tracks {kit_tracks} {
    set lines {
        "make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34"
        "make_tracks met1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34"
    }
    foreach line [split $kit_tracks \n] {
        if {[regexp {^make_tracks (met[2-5]) } $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] != 6} {
        error "the kit's make_tracks.tcl does not give met2 to met5"
    }
    return "[join $lines \n]\n"
}

# POWER GRID
# Follow-pins at the kit's 0.48 um on rails two rr12t rows apart.
proc platform::power {kit_pdn} {
    variable pitch_y
    set pattern {add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins}
    if {[string first $pattern $kit_pdn] < 0} {
        error "the kit's pdn.tcl has no met1 follow-pin stripe of 0.48 um"
    }
    set pitch [format %.2f [expr {2 * $pitch_y}]]
    return [string map [list $pattern [string map [list {{5.44}} "{$pitch}"] $pattern]] $kit_pdn]
}

proc platform::config {values} {
    variable tap_distance
    set lib [file tail [dict get $values -lib]]
    return [string map [list @LIB@ $lib @TAP@ $tap_distance] {# Written by block/platform.tcl for the rr12t cells; PLATFORM_DIR is this folder.
export PROCESS = 130

# VIEWS
export TECH_LEF = $(PLATFORM_DIR)/lef/rr12t_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/rr12t_merged.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/@LIB@
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds)
export DONT_USE_CELLS =

# CELLS THE FLOW INSERTS
export FILL_CELLS = rr12t__fill_1
export TIEHI_CELL_AND_PORT = rr12t__conb_1 HI
export TIELO_CELL_AND_PORT = rr12t__conb_1 LO
export MIN_BUF_CELL_AND_PORTS = rr12t__buf_2 A X
export ABC_DRIVER_CELL = rr12t__buf_2
export ABC_LOAD_IN_FF = 5
export TAP_CELL_NAME = rr12t__tap_1
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export MATCH_CELL_FOOTPRINT = 1

# FLOORPLAN AND ROUTING
export PLACE_SITE = rr12t
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export MACRO_PLACE_HALO ?= 40 40
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/rr12t.lyt
export PWR_NETS_VOLTAGES ?= VDD 0.30
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
}]
}

proc platform::build {arguments} {
    variable copied
    variable tap_distance
    set values [options $arguments]
    lassign [sources $values] kit views
    set out [dict get $values -out]

    file delete -force $out
    file mkdir [file join $out lef] [file join $out gds] [file join $out lib]
    write_file [file join $out lef rr12t_tech.lef] \
        [technology [read_file [file join $kit lef sky130_fd_sc_hd.tlef]] [read_file [dict get $values -site]]]
    write_file [file join $out lef rr12t_merged.lef] [merged [dict get $views lef]]
    foreach path [dict get $views gds] {
        file copy $path [file join $out gds]
    }
    file copy [dict get $values -lib] [file join $out lib]

    write_file [file join $out make_tracks.tcl] [tracks [read_file [file join $kit make_tracks.tcl]]]
    write_file [file join $out pdn.tcl] [power [read_file [file join $kit pdn.tcl]]]
    write_file [file join $out tapcell.tcl] "tapcell -distance $tap_distance -tapcell_master \"\$::env(TAP_CELL_NAME)\"\n"
    # The kit's rcx_patterns.rules is a relative link, so contents are copied.
    foreach name $copied {
        write_file [file join $out $name] [read_file [file join $kit $name]]
    }
    write_file [file join $out rr12t.lyt] [read_file [file join $kit sky130hd.lyt]]
    write_file [file join $out config.mk] [config $values]
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq "platform.tcl"} {
    if {[catch {platform::build $argv} message]} {
        puts stderr "platform: $message"
        exit 1
    }
    puts "platform: wrote $message"
}
