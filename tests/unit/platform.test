source [file join $root block platform.tcl]

namespace eval platform_test {
    variable cells {inv_1 inv_2 buf_2 nand2_1 nor2_1 aoi21_1 oai21_1 conb_1 tap_1 fill_1}
    variable work [file join $::root build test platform]
}

# Committed LEF and Liberty, and empty stand-ins for the GDS, which the
# script only copies.
proc platform_test::arguments {args} {
    variable cells
    variable work
    set gds [file join $work gds]
    file mkdir $gds
    foreach cell $cells {
        close [open [file join $gds rr12t__$cell.gds] w]
    }
    set values [dict create -flow $::env(FLOW_HOME) -out [file join $work out] \
        -site [file join $::root lef rr12t rr12t_site.lef] -lef [file join $::root lef rr12t] -gds $gds \
        -lib [file join $::root lib rr12t__tt_025C_0v30.lib] -cells $cells]
    foreach {key value} $args {
        dict set values $key $value
    }
    return $values
}

proc platform_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# WHOLE FOLDER
test platform-1 {the platform holds the rr12t views, tracks, grid and settings} -body {
    set out [platform::build [platform_test::arguments]]
    set tech [platform::read_file [file join $out lef rr12t_tech.lef]]
    set merged [platform::read_file [file join $out lef rr12t_merged.lef]]
    set config [platform::read_file [file join $out config.mk]]
    list [regexp {\nSITE rr12t\n.*\nEND rr12t\n.*\nLAYER nwell} $tech] [regexp -all {\nMACRO } $merged] \
        [llength [glob -directory [file join $out gds] *.gds]] [glob -tails -directory [file join $out lib] *] \
        [regexp {PLACE_SITE = rr12t} $config] [regexp {FILL_CELLS = rr12t__fill_1\n} $config] \
        [regexp {TIEHI_CELL_AND_PORT = rr12t__conb_1 HI} $config] [regexp {MIN_BUF_CELL_AND_PORTS = rr12t__buf_2 A X} $config] \
        [regexp {TAP_CELL_NAME = rr12t__tap_1} $config] [regexp {sky130_fd_sc_hd} $config] \
        [platform::read_file [file join $out tapcell.tcl]]
} -result {1 10 10 rr12t__tt_025C_0v30.lib 1 1 1 1 1 0 {tapcell -distance 14 -tapcell_master "$::env(TAP_CELL_NAME)"
}}

test platform-2 {li1 and met1 tracks sit on the rr12t grid, the upper layers keep the kit's} -body {
    set tracks [split [string trim [platform::read_file [file join $platform_test::work out make_tracks.tcl]]] \n]
    list [lrange $tracks 0 1] [llength $tracks] [lindex $tracks 2]
} -result {{{make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34} {make_tracks met1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34}} 6 {make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46}}

test platform-3 {the follow-pins keep 0.48 um on a pitch of two rr12t rows} -body {
    regexp -inline {add_pdn_stripe [^\n]*-followpins} [platform::read_file [file join $platform_test::work out pdn.tcl]]
} -result {{add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {8.16} -offset {0} -followpins}}

# BAD INPUT
test platform-4 {a FLOW_HOME without the sky130hd platform fails and names it} -body {
    set flow [file join $platform_test::work nokit_flow]
    file mkdir [file join $flow platforms]
    platform_test::failure {platform::build [platform_test::arguments -flow $flow]}
} -match glob -result {FLOW_HOME */nokit_flow has no sky130hd platform (no folder */nokit_flow/platforms/sky130hd)}

test platform-5 {a missing rr12t view fails and names it, and nothing is written} -body {
    file delete -force [file join $platform_test::work out]
    set cells [concat $platform_test::cells nand3_1]
    list [platform_test::failure {platform::build [platform_test::arguments -cells $cells]}] \
        [file exists [file join $platform_test::work out]]
} -match glob -result {{rr12t view missing: */lef/rr12t/rr12t__nand3_1.lef} 0}

test platform-6 {a missing Liberty file fails} -body {
    platform_test::failure {platform::build [platform_test::arguments -lib [file join $root lib rr12t__tt_025C_0v31.lib]]}
} -match glob -result {rr12t view missing: */lib/rr12t__tt_025C_0v31.lib}

test platform-7 {a site LEF without the rr12t site fails} -body {
    platform_test::failure {platform::technology "LAYER li1\nEND li1\n" "SITE unithd\n  SIZE 0.46 BY 2.72 ;\nEND unithd\n"}
} -result {no SITE rr12t in the site LEF}

test platform-8 {a kit grid without the 0.48 um follow-pins fails} -body {
    platform_test::failure {platform::power {add_pdn_stripe -grid {grid} -layer {met1} -width {0.49} -pitch {5.44} -offset {0} -followpins}}
} -result {the kit's pdn.tcl has no met1 follow-pin stripe of 0.48 um}

test platform-9 {a cell LEF cut short fails} -body {
    set path [file join $platform_test::work short.lef]
    platform::write_file $path "VERSION 5.7 ;\nMACRO rr12t__inv_1\n  CLASS CORE ;\n"
    platform_test::failure [list platform::merged [list $path]]
} -match glob -result {*/short.lef has no END LIBRARY}

test platform-10 {an unknown or missing option fails} -body {
    list [platform_test::failure {platform::options {-flow a -out b}}] \
        [platform_test::failure {platform::options {-flow a -out b -site c -lef d -gds e -lib f -cells g -corner h}}]
} -result {{option -site is missing} {unknown option -corner}}

# THE BLOCK'S NETLIST
test counter-netlist-1 {the committed netlist is what make_netlist.tcl writes} -body {
    set fresh [file join $platform_test::work counter_cmp.v]
    exec tclsh [file join $root block counter_cmp make_netlist.tcl] $fresh
    expr {[platform::read_file $fresh] eq [platform::read_file [file join $root block counter_cmp counter_cmp.v]]}
} -result 1

test counter-netlist-2 {counter_cmp holds rr12t cells only and every row cell with a signal pin} -body {
    source [file join $root block netlist.tcl]
    set design [netlist::read [file join $root block counter_cmp counter_cmp.v]]
    set masters {}
    dict for {instance record} [dict get $design instances] {
        dict incr masters [dict get $record master]
    }
    set absent {}
    foreach cell {inv_1 inv_2 buf_2 nand2_1 nor2_1 aoi21_1 oai21_1 conb_1} {
        if {![dict exists $masters rr12t__$cell]} {
            lappend absent $cell
        }
    }
    list $absent [lsearch -all -inline -not -glob [dict keys $masters] rr12t__*]
} -result {{} {}}
