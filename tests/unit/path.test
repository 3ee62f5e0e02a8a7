source [file join $root paths run.tcl]
source [file join $root paths wave.tcl]

namespace eval path_test {
    variable work [file join $::root build paths unit]
    variable cells [file join $::root tests cases path_cells.spice]
    variable limits [file join $::root signoff rrsrc.limits.toml]
}

proc path_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc path_test::netlists {} {
    variable cells
    set found {}
    foreach cell [path::cell_names] {
        dict set found $cell $cells
    }
    return $found
}

proc path_test::netlist {name text} {
    variable work
    set path [file join $work $name]
    path::write $path $text
    return $path
}

proc path_test::arrivals {delays} {
    set found [list 0.0]
    foreach delay $delays {
        lappend found [expr {[lindex $found end] + $delay}]
    }
    return $found
}

# Stage delays of OpenSTA and ngspice, one list of ten each.
proc path_test::comparison {timed simulated} {
    return [path::compare [arrivals $timed] [arrivals $simulated]]
}

proc path_test::repeat {value} {
    return [lrepeat [llength $path::stages] $value]
}

proc path_test::with_stage {index value rest} {
    return [lreplace [repeat $rest] [expr {$index - 1}] [expr {$index - 1}] $value]
}

proc path_test::verdict {comparison {misses ""}} {
    set verdict [path::judge $comparison tt_025C_0v30 rise [path::read_misses $misses]]
    return [list [dict get $verdict passed] [dict get $verdict notes] [dict get $verdict failures]]
}

proc path_test::formatted {pattern values} {
    set found {}
    foreach value $values {
        lappend found [format $pattern $value]
    }
    return $found
}

# CHAIN
test path-chain-1 {the chain passes its pins' edges according to the cell functions} -body {
    path::check_chain $path::stages $path::spares
    llength $path::stages
} -result 10

test path-chain-2 {every logic cell with an input is on the path, as a tie cell has none to enter} -body {
    set found {}
    foreach stage $path::stages {
        lappend found [dict get $stage cell]
    }
    set logic {}
    foreach name [cells::names] {
        if {[llength [dict get [cells::get $name] inputs]]} {
            lappend logic $name
        }
    }
    expr {[lsort -unique $found] eq [lsort $logic] ? [lsort -unique $found] : "missing from [lsort $logic]"}
} -result {rrsrc__aoi21_1 rrsrc__buf_2 rrsrc__inv_1 rrsrc__inv_2 rrsrc__nand2_1 rrsrc__nor2_1 rrsrc__oai21_1}

test path-chain-3 {nand2_1 and nor2_1 are entered at both inputs} -body {
    set found {}
    foreach stage $path::stages {
        dict lappend found [dict get $stage cell] [dict get $stage pin]
    }
    list [lsort [dict get $found rrsrc__nand2_1]] [lsort [dict get $found rrsrc__nor2_1]]
} -result {{A B} {A B}}

test path-chain-4 {three nets of the path drive more than one cell input} -body {
    set text [path::verilog]
    set found {}
    for {set index 1} {$index < [llength $path::stages]} {incr index} {
        set loads [expr {[regexp -all "\\(n$index\\)" $text] - 1}]
        if {$loads > 1} {
            lappend found n$index $loads
        }
    }
    set found
} -result {n2 2 n5 2 n9 3}

test path-chain-5 {a side input at its controlling level fails} -body {
    path_test::failure {path::check_chain {{cell rrsrc__nand2_1 pin A sides {B 0}}} {}}
} -result {stage 1: rrsrc__nand2_1 with !B does not pass A to Y}

test path-chain-6 {a side input left open fails} -body {
    path_test::failure {path::check_chain {{cell rrsrc__aoi21_1 pin A1 sides {A2 1}}} {}}
} -result {stage 1: rrsrc__aoi21_1 ties A2 but has the other inputs A2 B1}

test path-chain-7 {a spare load on the last stage's output fails} -body {
    path_test::failure {path::check_chain $path::stages {{stage 10 cell rrsrc__inv_1 pin A sides {}}}}
} -result {spare load on stage 10: the spare load must sit on the output of a stage before the last}

test path-chain-8 {stage outputs follow the input after an even count of inverting stages} -body {
    list [path::out_rising 1 1] [path::out_rising 2 1] [path::out_rising 8 0] [path::out_rising 7 0] \
        [path::out_rising 9 1] [path::out_rising 10 1] [path::out_rising 0 0]
} -result {0 1 0 1 1 0 0}

test path-chain-9 {a corner without settings fails} -body {
    path_test::failure {path::setting nokit_025C_0v30 slew}
} -result {the path test has no settings for corner 'nokit_025C_0v30'}

test path-chain-10 {a non-inverting stage passes its input's edge on, an inverting one turns it} -body {
    set stages {{cell rrsrc__buf_2 pin A sides {}} {cell rrsrc__inv_2 pin A sides {}} {cell rrsrc__buf_2 pin A sides {}}}
    list [path::edges $stages 1] [path::edges $stages 0]
} -result {{1 1 0 0} {0 0 1 1}}

test path-chain-11 {the sense of each stage comes from its function and sides} -body {
    set found {}
    foreach stage $path::stages {
        lappend found [path::follows $stage]
    }
    set found
} -result {0 0 0 0 0 0 0 0 1 0}

test path-chain-12 {an aoi21_1 stage with A2 at its controlling level fails} -body {
    path_test::failure {path::check_chain {{cell rrsrc__aoi21_1 pin A1 sides {A2 0 B1 0}}} {}}
} -result {stage 1: rrsrc__aoi21_1 with !A2&!B1 does not pass A1 to Y}

test path-chain-13 {a spare load that does not pass its pin fails} -body {
    path_test::failure {path::check_chain $path::stages {{stage 9 cell rrsrc__nor2_1 pin B sides {A 1}}}}
} -result {spare load on stage 9: rrsrc__nor2_1 with A does not pass B to Y}

test path-chain-14 {the output pin is taken from the cell table} -body {
    list [path::output rrsrc__buf_2] [path::output rrsrc__inv_2] [path::output rrsrc__aoi21_1]
} -result {X Y Y}

test path-chain-15 {a cell with two outputs is no stage} -body {
    path_test::failure {path::output rrsrc__conb_1}
} -result {rrsrc__conb_1 has the outputs {HI LO}, and a chain stage needs exactly one}

test path-chain-16 {a tie cell has no input to enter} -body {
    path_test::failure {path::check_chain {{cell rrsrc__conb_1 pin HI sides {}}} {}}
} -result {stage 1: rrsrc__conb_1 has no input HI}

# NETLISTS
test path-verilog-1 {aoi21_1 is entered at A1 with A2 high and B1 low} -body {
    lsearch -inline -all [split [path::verilog] \n] *stage5*
} -result {{  rrsrc__aoi21_1 stage5 (.A1(n4), .A2(1'b1), .B1(1'b0), .Y(n5));}}

test path-verilog-2 {the spare loads hang on n2, n5 and n9} -body {
    lsearch -inline -all [split [path::verilog] \n] *spare?\ (*
} -result {{  rrsrc__inv_1 spare1 (.A(n2), .Y(spare1_y));} {  rrsrc__nand2_1 spare2 (.A(n5), .B(1'b1), .Y(spare2_y));}\
    {  rrsrc__inv_2 spare3 (.A(n9), .Y(spare3_y));} {  rrsrc__nor2_1 spare4 (.B(n9), .A(1'b0), .Y(spare4_y));}}

test path-verilog-3 {buf_2 drives n9 from its X pin and inv_2 drives out} -body {
    lsearch -inline -all -regexp [split [path::verilog] \n] {stage(9|10) }
} -result {{  rrsrc__buf_2 stage9 (.A(n8), .X(n9));} {  rrsrc__inv_2 stage10 (.A(n9), .Y(out));}}

test path-spice-1 {instances follow the port order of each subcircuit} -body {
    lrange [split [path::instances [path_test::netlists]] \n] 4 5
} -result {{xstage5 n4 vdd 0 0 0 vdd vdd n5 rrsrc__aoi21_1} {xstage6 0 n5 vdd 0 0 vdd vdd n6 rrsrc__oai21_1}}

test path-spice-2 {another port order is followed by name} -body {
    set netlist [path_test::netlist reordered.spice ".subckt rrsrc__inv_1 VGND VPWR A Y VNB VPB\n.ends\n"]
    path::spice_line stage1 rrsrc__inv_1 $netlist {A in Y n1}
} -result {xstage1 0 vdd in n1 0 vdd rrsrc__inv_1}

test path-spice-3 {a subcircuit without the entered pin fails} -body {
    set netlist [path_test::netlist no_input.spice ".subckt rrsrc__inv_1 VGND VNB VPB VPWR Y\n.ends\n"]
    path_test::failure {path::spice_line stage1 rrsrc__inv_1 $netlist {A in Y n1}}
} -match glob -result {rrsrc__inv_1 in */no_input.spice has no port A}

test path-spice-4 {a subcircuit with an input the chain does not know fails} -body {
    set netlist [path_test::netlist extra_input.spice ".subckt rrsrc__inv_1 A C VGND VNB VPB VPWR Y\n.ends\n"]
    path_test::failure {path::spice_line stage1 rrsrc__inv_1 $netlist {A in Y n1}}
} -match glob -result {rrsrc__inv_1 in */extra_input.spice has a port C that the chain does not connect}

test path-spice-5 {buf_2 is connected at its X port} -body {
    lrange [split [path::instances [path_test::netlists]] \n] 8 9
} -result {{xstage9 n8 0 0 vdd vdd n9 rrsrc__buf_2} {xstage10 n9 0 0 vdd vdd out rrsrc__inv_2}}

test path-deck-1 {the chain deck loads the models as the characteriser's deck does} -body {
    set corner [corners::get $path_test::limits ss_025C_0v30]
    set cell [dict merge [cells::get rrsrc__inv_1] {name rrsrc__inv_1}]
    set found {}
    foreach text [list [path::deck $corner [path_test::netlists]] [char::deck $cell $corner $path_test::cells]] {
        lappend found [lsearch -all -inline -regexp [split $text \n] {^(\.lib|\.option|\.temp|vdd) }]
    }
    expr {[lindex $found 0] eq [lindex $found 1] && [llength [lindex $found 0]] == 4 ? "same" : $found}
} -result same

# DRIVER
test path-driver-1 {the ramp gives the characteriser's pwl} -body {
    lassign [path::driver $path::ramp 1e-6 1e-7 0 0.3] points finish
    list [path_test::formatted %.6g $points] [format %.6g $finish]
} -result {{0 0 1e-07 0 1.76667e-06 0.3} 1.76667e-06}

test path-driver-2 {a wave is scaled so that its 20 to 80% time is the slew} -body {
    lassign [path::driver {0 0 1 0.1 2 0.5 3 0.9 4 1} 3e-6 1e-7 0.3 0] points finish
    set shares {}
    foreach {time level} [lrange $points 2 end] {
        lappend shares $time [expr {(0.3 - $level) / 0.3}]
    }
    lassign [path::crossings $shares] low high
    list [path_test::formatted %.6g $points] [format %.6g [expr {$high - $low}]]
} -result {{0 0.3 1e-07 0.3 2.1e-06 0.27 4.1e-06 0.15 6.1e-06 0.03 8.1e-06 0} 3e-06}

test path-driver-3 {a wave that does not end at the full swing fails} -body {
    path_test::failure {path::check_wave {0 0 1 0.9}}
} -result {a wave must start at share 0 and end at share 1}

test path-driver-4 {wave times that do not rise fail} -body {
    path_test::failure {path::check_wave {0 0 1 0.5 1 1}}
} -result {wave times must rise, found 1 after 1}

test path-wave-1 {a simulated ramp normalises to the straight ramp} -body {
    set points {}
    for {set step 0} {$step <= 300} {incr step} {
        set time [expr {$step * 1e-8}]
        set level [expr {0.3 - 0.3 * min(1.0, max(0.0, ($time - 1e-6) / 1e-6))}]
        lappend points $time $level
    }
    set wave [path::normalise $points 0.3 0.0]
    list [lrange $wave 0 1] [path_test::formatted %.5f [lrange $wave end-1 end]]
} -result {{0 0} {1.66667 1.00000}}

test path-wave-2 {an edge that does not swing fails} -body {
    path_test::failure {path::normalise {0 0.3 1 0.3 2 0.3 3 0.3} 0.3 0.3}
} -result {the edge does not swing: 0.3 V to 0.3 V}

# OPENSTA REPORT
test path-report-1 {the report gives the arrival at every stage output} -body {
    set found [path::read_report [read_case path_sta_rise.txt] 1]
    list [path_test::formatted %.4f [dict get $found arrivals]] [path_test::formatted %.1f [dict get $found slews]]
} -result {{0.0000 1680.8794 2613.5876 4240.8159 5084.4985 7113.5073 8365.2393 9931.3525 10940.3906 14736.8789 16228.8242}\
    {1000.0 1069.0 476.9 1346.0 408.0 1986.1 672.9 1148.8 540.0 840.7 959.8}}

test path-report-2 {an empty report fails} -body {
    path_test::failure {path::read_report "" 1}
} -result {OpenSTA report has no complete path}

test path-report-3 {a row that does not parse fails} -body {
    set text [string map {" 407.9997  843.6823 5084.4985" " 407.9997  843.68235084.4985"} [read_case path_sta_rise.txt]]
    path_test::failure {path::read_report $text 1}
} -result {OpenSTA report has an unparsed line: '407.9997  843.68235084.4985 ^ stage4/Y (rrsrc__inv_1)'}

test path-report-4 {a warning fails} -body {
    set text "Warning: chain.v line 3, module rrsrc__nokit_1 not found.\n[read_case path_sta_rise.txt]"
    path_test::failure {path::read_report $text 1}
} -result {OpenSTA report has an unparsed line: 'Warning: chain.v line 3, module rrsrc__nokit_1 not found.'}

test path-report-5 {the report of the other input edge fails} -body {
    path_test::failure {path::read_report [read_case path_sta_rise.txt] 0}
} -result {OpenSTA report has '0.0000    0.0000 ^ input external delay' where a zero input external delay on v was expected}

test path-report-6 {a report in other time units fails} -body {
    path_test::failure {path::read_report [string map {" time 1ns" " time 1ps"} [read_case path_sta_rise.txt]] 1}
} -result {OpenSTA report does not give time in 1ns}

test path-report-7 {a report with a stage missing fails} -body {
    set text [regsub -line {^.*stage3/Y.*\n} [read_case path_sta_rise.txt] ""]
    path_test::failure {path::read_report $text 1}
} -result {OpenSTA report has 11 path rows, expected 12}

test path-report-8 {a report cut short fails} -body {
    set text [read_case path_sta_rise.txt]
    set text [string range $text 0 [string first "1986.0636" $text]-1]
    path_test::failure {path::read_report $text 1}
} -result {OpenSTA report has no complete path}

test path-report-9 {a stage row on the wrong edge fails} -body {
    set text [string map {"^ stage2/Y" "v stage2/Y"} [read_case path_sta_rise.txt]]
    path_test::failure {path::read_report $text 1}
} -result {OpenSTA report has 'v stage2/Y (rrsrc__nand2_1)' where '^ stage2/Y (rrsrc__nand2_1)' was expected}

test path-report-10 {a buf_2 row that turns the edge fails} -body {
    set text [string map {"^ stage9/X" "v stage9/X"} [read_case path_sta_rise.txt]]
    path_test::failure {path::read_report $text 1}
} -result {OpenSTA report has 'v stage9/X (rrsrc__buf_2)' where '^ stage9/X (rrsrc__buf_2)' was expected}

test path-report-11 {a buf_2 row at a pin other than X fails} -body {
    set text [string map {"stage9/X" "stage9/Y"} [read_case path_sta_rise.txt]]
    path_test::failure {path::read_report $text 1}
} -result {OpenSTA report has '^ stage9/Y (rrsrc__buf_2)' where '^ stage9/X (rrsrc__buf_2)' was expected}

# NGSPICE RECORD
test path-record-1 {the record gives the arrivals from the input's 50% time} -body {
    set found [path::read_record [read_case path_spice_rise.txt] 0.30 1 "path at tt_025C_0v30, input rise"]
    list [dict get $found settled] [path_test::formatted %.2f [dict get $found arrivals]]
} -result {1 {0.00 1629.35 2561.93 4291.82 5140.79 7124.37 8446.22 10013.54 11007.64 14828.40 16407.58}}

test path-record-2 {a failed measurement is an error and never a zero} -body {
    path_test::failure {path::read_record [read_case path_spice_no_measure.txt] 0.30 1 "path at tt_025C_0v30, input rise"}
} -result {path at tt_025C_0v30, input rise: measure 'd5' is garbled: ''}

test path-record-3 {an output without a record fails} -body {
    path_test::failure {path::read_record "ngspice 10005 -> tran 4e-9 2e-5\n" 0.30 1 "path at tt_025C_0v30, input rise"}
} -result {path at tt_025C_0v30, input rise: expected one PATH record from ngspice, found 0}

test path-record-4 {a run too short to settle names the first node still moving} -body {
    path::read_record [read_case path_spice_short.txt] 0.30 1 "path at tt_025C_0v30, input rise"
} -result {settled 0 node n3 level 0.172756}

test path-record-5 {the falling record of the rising case is not settled at the input} -body {
    dict get [path::read_record [read_case path_spice_rise.txt] 0.30 0 "path at tt_025C_0v30, input fall"] node
} -result in

# WORST STAGE
test path-worst-1 {the largest error wins when it comes last} -body {
    path::worst {1.0 -2.0 3.5}
} -result 2

test path-worst-2 {the largest error wins when it comes first} -body {
    path::worst {3.5 -2.0 1.0}
} -result 0

test path-worst-3 {a negative error counts by its size} -body {
    list [path::worst {1.0 -4.0 3.5}] [path::worst {3.5 -4.0 1.0}]
} -result {1 1}

test path-worst-4 {of equal sizes the first wins} -body {
    path::worst {2.0 -2.0}
} -result 0

test path-worst-5 {no error to choose from fails} -body {
    path_test::failure {path::worst {}}
} -result {no stage error to choose from}

test path-worst-6 {a garbled error fails} -body {
    path_test::failure {path::worst {1.0 nan}}
} -result {stage error 'nan' is not a number}

test path-compare-1 {the worst stage is found whichever comes first} -body {
    set early [path_test::comparison {1080 1000 1000 1000 1000 1000 910 1000 1000 1000} [path_test::repeat 1000]]
    set late [path_test::comparison {1090 1000 1000 1000 1000 1000 920 1000 1000 1000} [path_test::repeat 1000]]
    list [dict get $early worst] [dict get $late worst]
} -result {7 1}

test path-compare-2 {stage and path errors are taken against ngspice} -body {
    set found [path_test::comparison [path_test::with_stage 3 1200 1000] [path_test::repeat 1000]]
    list [format %.2f [dict get [lindex [dict get $found stages] 2] error]] [format %.2f [dict get $found path error]] [dict get $found worst]
} -result {20.00 2.00 3}

test path-compare-3 {arrivals of another chain length fail} -body {
    path_test::failure {path::compare {0 1 2} [path_test::arrivals [path_test::repeat 1000]]}
} -result {OpenSTA gives 3 arrivals for a chain of 10 stages}

test path-compare-4 {an ngspice stage delay that is not positive fails} -body {
    path_test::failure {path_test::comparison [path_test::repeat 1000] [path_test::with_stage 4 0 1000]}
} -result {stage 4: the ngspice delay of 0.0 ns is not positive, so no error can be taken}

# LIMITS
test path-limit-1 {a stage at 10% passes} -body {
    path_test::verdict [path_test::comparison [path_test::with_stage 3 1100 1000] [path_test::repeat 1000]]
} -result {1 {} {}}

test path-limit-2 {a stage at 10.01% fails} -body {
    path_test::verdict [path_test::comparison [path_test::with_stage 3 1100.1 1000] [path_test::repeat 1000]]
} -result {0 {} {{tt_025C_0v30 rise stage 3 rrsrc__nor2_1 +10.01% is past 10.0% and not listed}}}

test path-limit-3 {a stage at -10.01% fails} -body {
    path_test::verdict [path_test::comparison [path_test::with_stage 4 899.9 1000] [path_test::repeat 1000]]
} -result {0 {} {{tt_025C_0v30 rise stage 4 rrsrc__inv_1 -10.01% is past 10.0% and not listed}}}

test path-limit-4 {a path at 5% passes} -body {
    path_test::verdict [path_test::comparison [path_test::repeat 1050] [path_test::repeat 1000]]
} -result {1 {} {}}

test path-limit-5 {a path at 5.01% fails} -body {
    path_test::verdict [path_test::comparison [path_test::repeat 1050.1] [path_test::repeat 1000]]
} -result {0 {} {{tt_025C_0v30 rise path +5.01% is past 5.0%}}}

test path-limit-6 {a listed stage past 10% passes with a note} -body {
    path_test::verdict [path_test::comparison [path_test::with_stage 3 850 1000] [path_test::repeat 1000]] \
        "tt_025C_0v30 rise 3 rrsrc__nor2_1 -16.24%\n"
} -result {1 {{listed miss: tt_025C_0v30 rise stage 3 rrsrc__nor2_1 -15.00% (listed -16.24%)}} {}}

test path-limit-7 {a listed stage that is now within 10% fails} -body {
    path_test::verdict [path_test::comparison [path_test::with_stage 3 950 1000] [path_test::repeat 1000]] \
        "tt_025C_0v30 rise 3 rrsrc__nor2_1 -16.24%\n"
} -result {0 {} {{tt_025C_0v30 rise stage 3 rrsrc__nor2_1 -5.00% is within 10.0% but listed as a miss of -16.24%}}}

test path-limit-8 {a miss listed for the other edge covers nothing} -body {
    path_test::verdict [path_test::comparison [path_test::with_stage 3 850 1000] [path_test::repeat 1000]] \
        "tt_025C_0v30 fall 3 rrsrc__nor2_1 -16.24%\n"
} -result {0 {} {{tt_025C_0v30 rise stage 3 rrsrc__nor2_1 -15.00% is past 10.0% and not listed}}}

# MISSES
test path-misses-1 {a list of three misses reads} -body {
    set found {}
    foreach miss [path::read_misses [read_case path_misses_read.txt]] {
        lappend found [dict get $miss key]
    }
    set found
} -result {{ss_025C_0v30 rise 3} {ss_025C_0v30 fall 4} {ss_025C_0v30 fall 6}}

test path-misses-2 {a line that does not read fails} -body {
    path_test::failure {path::read_misses "ss_025C_0v30 rise three rrsrc__nor2_1 -16.24%"}
} -result {misses line 1: cannot read 'ss_025C_0v30 rise three rrsrc__nor2_1 -16.24%'}

test path-misses-3 {a line naming the wrong cell fails} -body {
    path_test::failure {path::read_misses "ss_025C_0v30 rise 3 rrsrc__inv_1 -16.24%"}
} -result {misses line 1: stage 3 is rrsrc__nor2_1, not rrsrc__inv_1}

test path-misses-4 {a miss listed twice fails} -body {
    path_test::failure {path::read_misses "ss_025C_0v30 rise 3 rrsrc__nor2_1 -16.24%\nss_025C_0v30 rise 3 rrsrc__nor2_1 -16.3%"}
} -result {misses line 2: ss_025C_0v30 rise stage 3 is listed twice}

test path-misses-5 {a stage past the chain fails} -body {
    path_test::failure {path::read_misses "ss_025C_0v30 rise 11 rrsrc__inv_2 -16.24%"}
} -result {misses line 1: the chain has no stage 11}

test path-misses-6 {a corner the test does not run fails} -body {
    path_test::failure {path::read_misses "nokit_025C_0v30 rise 3 rrsrc__nor2_1 -16.24%"}
} -result {misses line 1: the path test has no corner nokit_025C_0v30}

test path-table-1 {the table names the worst stage} -body {
    lindex [split [path::table tt_025C_0v30 rise [path_test::comparison {1080 1000 1000 1000 1000 1000 910 1000 1000 1000} [path_test::repeat 1000]]] \n] end
} -result {worst stage 7, rrsrc__nand2_1 -9.00%}
