# Cells to characterise: inputs, outputs and Liberty functions.

namespace eval cells {
    variable table {
        rrsrc__inv_1   {inputs {A}   outputs {Y} function {Y "!A"}}
        rrsrc__nand2_1 {inputs {A B} outputs {Y} function {Y "!(A&B)"}}
        rrsrc__nor2_1  {inputs {A B} outputs {Y} function {Y "!(A|B)"}}
        rrsrc__aoi21_1 {inputs {A1 A2 B1} outputs {Y} function {Y "!((A1&A2)|B1)"}}
        rrsrc__oai21_1 {inputs {A1 A2 B1} outputs {Y} function {Y "!((A1|A2)&B1)"}}
        rrsrc__inv_2   {inputs {A}   outputs {Y} function {Y "!A"}}
        rrsrc__buf_2   {inputs {A}   outputs {X} function {X "A"}}
        rrsrc__conb_1  {inputs {}    outputs {HI LO} function {HI "1" LO "0"}}
    }
    variable kit {
        sky130_fd_sc_hd__inv_1   {inputs {A}   outputs {Y} function {Y "!A"}}
        sky130_fd_sc_hd__nand2_1 {inputs {A B} outputs {Y} function {Y "!(A&B)"}}
        sky130_fd_sc_hd__nor2_1  {inputs {A B} outputs {Y} function {Y "!(A|B)"}}
        sky130_fd_sc_hd__a21oi_1 {inputs {A1 A2 B1} outputs {Y} function {Y "!((A1&A2)|B1)"}}
        sky130_fd_sc_hd__o21ai_1 {inputs {A1 A2 B1} outputs {Y} function {Y "!((A1|A2)&B1)"}}
        sky130_fd_sc_hd__inv_2   {inputs {A}   outputs {Y} function {Y "!A"}}
        sky130_fd_sc_hd__buf_2   {inputs {A}   outputs {X} function {X "A"}}
    }
}

# The target library holds the same circuits under its own names.
foreach {name spec} $cells::table {
    dict set cells::table [string map {rrsrc__ rr12t__} $name] $spec
}

proc cells::get {name} {
    variable table
    variable kit
    if {[dict exists $table $name]} {
        return [dict merge [dict get $table $name] {owner project}]
    }
    if {[dict exists $kit $name]} {
        return [dict merge [dict get $kit $name] {owner kit}]
    }
    error "no cell named '$name' to characterise"
}

proc cells::names {{library rrsrc}} {
    variable table
    return [lsearch -all -inline -glob [dict keys $table] ${library}__*]
}
