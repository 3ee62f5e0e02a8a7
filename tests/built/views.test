# LEF and GDS writing while another Magic process holds the cell's lock.
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set work [file join $root build test views]
file delete -force $work
file mkdir $work

test views-1 {a cell locked by another Magic process still gets its full LEF} -body {
    set mag [file join $root build mag rrsrc rrsrc__tap_1]
    set holder [exec magic -dnull -noconsole -rcfile $magicrc [file join $root tests cases hold_cell.tcl] $mag \
        </dev/null >[file join $work hold.log] 2>@1 &]
    after 2500
    exec magic -dnull -noconsole -rcfile $magicrc [file join $root magic write_views.tcl] \
        [file join $root build mag rrsrc] [file join $work lef] [file join $work gds] rrsrc__tap_1 \
        </dev/null >[file join $work views.log] 2>@1
    set written [open [file join $work lef rrsrc__tap_1.lef]]
    set text [read $written]
    close $written
    set committed [open [file join $root lef rrsrc rrsrc__tap_1.lef]]
    set reference [read $committed]
    close $committed
    catch {exec kill $holder}
    list [string match "VERSION *" $text] [expr {$text eq $reference}]
} -result {1 1}
