source [file join $root char verilog.tcl]

namespace eval verilog_test {
    variable cases [file join $::root tests cases]
    variable work [file join $::root build test verilog]
}

proc verilog_test::failure {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong message: $message"
    }
    return ok
}

proc verilog_test::generate {case folder} {
    variable cases
    variable work
    set out [file join $work $folder]
    file delete -force $out
    file mkdir $work
    exec [info nameofexecutable] [file join $::root char verilog.tcl] [file join $cases $case] $out
    return $out
}

proc verilog_test::lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# The tap as char/liberty.tcl writes it, with the supplies of its LEF.
proc verilog_test::tap_model {} {
    set library [libparse::parse {library (x) {
    cell (rrsrc__tap_1) {
        pg_pin (VGND) { pg_type : primary_ground; }
        pg_pin (VPWR) { pg_type : primary_power; }
    }
}}]
    return [verilog::model $library [libparse::cell $library rrsrc__tap_1] case.lib]
}

# Lines of a model from module to endmodule.
proc verilog_test::module_lines {path} {
    set lines [lines $path]
    return [lrange $lines [lsearch $lines "module *"] [lsearch $lines endmodule]]
}

# Each specify path against the table entry that its comment names.
proc verilog_test::check_paths {path library {cell ""}} {
    set found {}
    set comment ""
    foreach line [lines $path] {
        if {[regexp {^\s*// rise is cell_rise of related pin (\S+) at (.*); fall is cell_fall at (.*)$} $line -> related rise_point fall_point]} {
            if {$fall_point eq "the same point"} {
                set fall_point $rise_point
            }
            set comment [list $related $rise_point $fall_point]
            continue
        }
        if {![regexp {^\s*\((\S+) => (\S+)\) = \((\S+), (\S+)\);$} $line -> input output rise fall]} {
            continue
        }
        lassign $comment related rise_point fall_point
        set comment ""
        if {$related ne $input} {
            lappend found "$input $output has no comment"
            continue
        }
        set timing ""
        set group_of_cell [expr {$cell eq "" ? [lindex [libparse::cells $library] 0] : [libparse::cell $library $cell]}]
        foreach {pins group} [libparse::timings [libparse::pin $group_of_cell $output]] {
            if {$pins eq $input} {
                set timing $group
            }
        }
        set result [list $input $output]
        foreach kind {cell_rise cell_fall} point [list $rise_point $fall_point] delay [list $rise $fall] {
            if {![regexp {^index_1 (\S+) ns, index_2 (\S+) pF$} $point -> first second]} {
                lappend result "unreadable point '$point'"
                continue
            }
            set table [libparse::table $timing $kind]
            set row [lsearch -exact -real [dict get $table index_1] $first]
            set column [lsearch -exact -real [dict get $table index_2] $second]
            lappend result $row $column [expr {[lindex [dict get $table values] $row $column] == $delay}]
        }
        lappend found $result
    }
    return $found
}

# PARSER
test libparse-1 {the small case gives its cell, pins and arcs} -body {
    set library [libparse::load [file join $verilog_test::cases verilog_small.lib]]
    set cell [lindex [libparse::cells $library] 0]
    set pins {}
    foreach pin [libparse::pins $cell] {
        lappend pins [dict get $pin name]
    }
    set output [libparse::pin $cell Y]
    list [dict get $library name] [dict get $cell name] $pins [libparse::attribute $output function] \
        [dict keys [libparse::timings $output]] [libparse::attribute $library capacitive_load_unit]
} -result {rrsrc__tt_025C_1v80 rrsrc__nand2_1 {A B Y} !(A&B) {A B} {1 pf}}

test libparse-2 {a table gives both indexes and every row} -body {
    set library [libparse::load [file join $verilog_test::cases verilog_small.lib]]
    set timing [lindex [libparse::timings [libparse::pin [libparse::cell $library rrsrc__nand2_1] Y]] 3]
    set table [libparse::table $timing cell_fall]
    list [dict get $table template] [dict get $table index_1] [dict get $table index_2] \
        [llength [dict get $table values]] [lindex [dict get $table values] 4] [lindex [dict get $table values] 2 2]
} -result {delay_template {0.01 0.05 0.2 0.8 3} {0.0005 0.002 0.006 0.015 0.04} 5 {-0.168946 -0.0583101 0.153118 0.469802 1.02584} 0.187302}

test libparse-3 {comments, continuations and quoted strings} -body {
    # @ stands for the backslash, which Tcl would fold with the newline inside braces
    set library [libparse::parse [string map {@ \\} {library ("x") {
    /* a comment over
       two lines */
    a : "one two";
    b : 3 ;
    c (1, "pf");
    values ("1, 2", @
        "3, 4");
    group ("g") { d : "e @
f"; }
}}]]
    list [libparse::attribute $library a] [libparse::attribute $library b] [libparse::attribute $library c] \
        [libparse::attribute $library values] [libparse::attribute [lindex [libparse::groups $library group] 0] d]
} -result {{one two} 3 {1 pf} {{1, 2} {3, 4}} {e f}}

test libparse-4 {an unbalanced brace fails naming the line} -body {
    verilog_test::failure {libparse::load [file join $verilog_test::cases verilog_garbled.lib]} \
        "verilog_garbled.lib line 63: pin (Y) opens inside pin (A) of line 56, so a closing brace is missing above"
} -result ok

test libparse-5 {a stray closing brace fails naming the line} -body {
    verilog_test::failure {libparse::parse "library (x) \{\n  cell (a) \{\n  \}\n  \}\n  cell (b) \{\n  \}\n\}\n" case} \
        "case line 5: text after the end of the library group"
} -result ok

test libparse-6 {an unterminated string fails naming the line} -body {
    verilog_test::failure {libparse::parse "library (x) \{\n  cell (a) \{\n    area : \"1;\n  \}\n\}\n" case} \
        "case line 3: unterminated string"
} -result ok

test libparse-7 {a missing file fails} -body {
    verilog_test::failure {libparse::load [file join $verilog_test::cases verilog_no_such_file.lib]} \
        "Liberty file *verilog_no_such_file.lib cannot be read"
} -result ok

test libparse-8 {a table with a word among its numbers fails} -body {
    set library [libparse::parse {library (x) { table (t) { index_1 ("0.1, 0.2x"); values ("1, 2"); } }}]
    verilog_test::failure {libparse::table $library table} "table table of library (x): '0.2x' is not a number"
} -result ok

test libparse-9 {the kit's own Liberty reads within 20 s} -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set started [clock milliseconds]
    set library [libparse::load $path]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set output [libparse::pin [libparse::cell $library sky130_fd_sc_hd__nand2_1] Y]
    list [expr {$seconds < 20 ? "fast" : "$seconds s"}] [libparse::attribute $output function] \
        [llength [lindex [dict get [libparse::table [lindex [libparse::timings $output] 1] cell_rise] values] 0]]
} -result {fast {(!A) | (!B)} 7}

# FUNCTIONS
test function-1 {single gates become primitives} -body {
    set found {}
    foreach function {!A !(A&B) !(A|B) A^B (A*B) A !(A^B)} {
        lappend found [verilog::gate [verilog::parse_function $function]]
    }
    set found
} -result {{not A} {nand A B} {nor A B} {xor A B} {and A B} {buf A} {xnor A B}}

test function-2 {other functions become assignments in Liberty precedence} -body {
    set found {}
    foreach function {{(!A1&!B1) | (!A2&!B1)} {A&B^C|D} {A'+B} {!(A&(B|C))} 1} {
        lappend found [verilog::expression [verilog::parse_function $function]]
    }
    set found
} -result {{(~A1 & ~B1) | (~A2 & ~B1)} {(A & (B ^ C)) | D} {~A | B} {~(A & (B | C))} 1'b1}

test function-3 {a garbled function fails} -body {
    list [verilog_test::failure {verilog::parse_function {!(A&B}} "missing ')'"] \
        [verilog_test::failure {verilog::parse_function {A&}} "function ends early"] \
        [verilog_test::failure {verilog::parse_function {A B}} "unexpected 'B'*"]
} -result {ok ok ok}

# MODELS
test model-1 {the model starts with the generated line and keeps the hand-written ports} -body {
    set out [verilog_test::generate verilog_small.lib small]
    set generated [verilog_test::lines [file join $out rrsrc__nand2_1.v]]
    set written [verilog_test::lines [file join $root verilog rrsrc rrsrc__nand2_1.v]]
    set first [lsearch $generated "module *"]
    set last [lsearch $generated ");"]
    set ports [lrange $generated $first $last]
    set reference [lrange $written [lsearch $written "module *"] [lsearch $written ");"]]
    list [lindex $generated 0] [expr {$ports eq $reference}] [lsearch -inline $generated "*nand0*"] \
        [glob -tails -directory $out *]
} -result {{// Generated by char/verilog.tcl from verilog_small.lib; do not edit.} 1 {    nand nand0 (Y, A, B);} rrsrc__nand2_1.v}

test model-2 {every specify delay is the table entry its comment names} -body {
    set out [verilog_test::generate verilog_small.lib small]
    set library [libparse::load [file join $verilog_test::cases verilog_small.lib]]
    verilog_test::check_paths [file join $out rrsrc__nand2_1.v] $library
} -result {{A Y 2 2 1 2 2 1} {B Y 2 2 1 2 2 1}}

test model-3 {a missing cell_fall table fails naming the cell and pin} -body {
    set out [file join $verilog_test::work no_fall]
    file delete -force $out
    list [verilog_test::failure {verilog_test::generate verilog_no_fall.lib no_fall} \
        "rrsrc__inv_1 pin Y, arc from A, has no cell_fall table*"] [file exists $out]
} -result {ok 0}

test model-4 {a table too small for the fixed entry fails} -body {
    set library [libparse::parse {library (x) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (delay) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }
    cell (c) {
        pin (A) { direction : input; }
        pin (Y) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise (delay) { index_1 ("0.1, 0.2"); index_2 ("0.1, 0.2"); values ("1, 2", "3, 4"); }
                cell_fall (delay) { index_1 ("0.1, 0.2"); index_2 ("0.1, 0.2"); values ("1, 2", "3, 4"); }
            }
        }
    }
}}]
    verilog_test::failure {verilog::model $library [libparse::cell $library c] case} \
        "c pin Y, arc from A, has a cell_rise table smaller than 3 by 3"
} -result ok

test model-5 {a cell without signal pins keeps the supplies of its Liberty cell} -body {
    set text [verilog_test::tap_model]
    set written [verilog_test::lines [file join $root verilog rrsrc rrsrc__tap_1.v]]
    expr {[lrange [split $text \n] 1 end] eq [lrange $written 1 end-1]}
} -result 1

test model-6 {every generated model compiles with and without power pins} -body {
    if {[auto_execok iverilog] eq ""} {
        error "iverilog is not installed"
    }
    set out [verilog_test::generate verilog_small.lib small]
    set files [lsort [glob -directory $out *.v]]
    set tap [file join $verilog_test::work tap rrsrc__tap_1.v]
    file mkdir [file dirname $tap]
    set channel [open $tap w]
    puts $channel [verilog_test::tap_model]
    close $channel
    lappend files $tap
    set found {}
    foreach file $files {
        foreach define {{} -DUSE_POWER_PINS} {
            if {[catch {exec iverilog {*}$define -o /dev/null $file 2>@1} message]} {
                lappend found "[file tail $file] $define: $message"
            }
        }
    }
    list [llength $files] $found
} -result {2 {}}

test model-7 {every committed rrsrc model's specify delays are the committed Liberty entries its comments name} -body {
    set library [libparse::load [file join $root lib rrsrc__tt_025C_1v80.lib]]
    set found {}
    foreach cell {rrsrc__inv_1 rrsrc__nand2_1 rrsrc__nor2_1} {
        lappend found $cell [verilog_test::check_paths [file join $root verilog rrsrc $cell.v] $library $cell]
    }
    set found
} -result {rrsrc__inv_1 {{A Y 2 2 1 2 2 1}} rrsrc__nand2_1 {{A Y 2 2 1 2 2 1} {B Y 2 2 1 2 2 1}} rrsrc__nor2_1 {{A Y 2 2 1 2 2 1} {B Y 2 2 1 2 2 1}}}

# CELLS WITHOUT INPUTS
test model-8 {a fill cell keeps all four supplies of its Liberty cell, in the order of the other models} -body {
    set out [verilog_test::generate verilog_views.lib views]
    lrange [verilog_test::module_lines [file join $out rrsrc__fill_1.v]] 0 end
} -result {{module rrsrc__fill_1 (} {`ifdef USE_POWER_PINS} {    input  VPWR,} {    input  VGND,} {    input  VPB,} {    input  VNB} `endif {);} {} endmodule}

test model-9 {a tie cell's outputs are constant assignments with no specify block} -body {
    set out [verilog_test::generate verilog_views.lib views]
    set lines [verilog_test::module_lines [file join $out rrsrc__conb_1.v]]
    list [lrange $lines 0 2] [lsearch -all -inline -glob $lines "*assign*"] [llength [lsearch -all -glob $lines "*specify*"]]
} -result {{{module rrsrc__conb_1 (} {    output HI,} {    output LO}} {{    assign HI = 1'b1;} {    assign LO = 1'b0;}} 0}

test model-10 {a buffer is a buf primitive whose specify delays are the table entries its comment names} -body {
    set out [verilog_test::generate verilog_views.lib views]
    set library [libparse::load [file join $verilog_test::cases verilog_views.lib]]
    list [lsearch -inline -glob [verilog_test::lines [file join $out rrsrc__buf_2.v]] "*buf0*"] \
        [verilog_test::check_paths [file join $out rrsrc__buf_2.v] $library rrsrc__buf_2] [lsort [glob -tails -directory $out *]]
} -result {{    buf buf0 (X, A);} {{A X 2 2 1 2 2 1}} {rrsrc__buf_2.v rrsrc__conb_1.v rrsrc__fill_1.v rrsrc__tap_1.v}}

test model-11 {the tie, fill and buffer models compile in Icarus and read in Yosys with and without power pins} -body {
    foreach tool {iverilog yosys} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    set out [verilog_test::generate verilog_views.lib views]
    set found {}
    foreach file [lsort [glob -directory $out *.v]] {
        foreach define {{} USE_POWER_PINS} {
            set flag [expr {$define eq "" ? {} : "-D$define"}]
            if {[catch {exec iverilog {*}$flag -o /dev/null $file 2>@1} message]} {
                lappend found "[file tail $file] iverilog $flag: $message"
            }
            set read [expr {$define eq "" ? "read_verilog $file" : "read_verilog -D$define $file"}]
            if {[catch {exec yosys -p $read 2>@1} message] || [regexp -nocase {warning} $message]} {
                lappend found "[file tail $file] yosys $flag: [lindex [regexp -all -inline -nocase -line {^.*(?:warning|error).*$} $message] 0]"
            }
        }
    }
    set found
} -result {}
