set pl [paint::size pl 1.0]
set nl [paint::size nl 0.40]
set nspan [expr {4 * $nl + 0.70}]
set pspan [expr {2 * $pl + 0.28}]
set sites [paint::sites_for [expr {max($nspan, $pspan)}]]
paint::begin inv_2 $sites
paint::rails
paint::core_implants
paint::body_labels 1.015

# Two inv_1 branches share the Y contacts in the middle of the cell, and
# each keeps its own supply contacts at the cell's ends.
set middle [expr {$sites * 0.23}]
set contacts [paint::inverter_pair $middle $nl $pl]
dict with contacts {}

# INPUT
set cont [paint::um [expr {$middle - 0.505}]]
set pad1 [paint::um [expr {min($cont - 0.08, $middle - 0.14 - $pl)}]]
set pad2 [paint::um [expr {$middle - 0.255}]]
paint::cut polycont $cont 1.15
paint::rect locali $pad1 1.07 $pad2 1.40

# WIRING
set yr [paint::um [expr {$out + 0.17}]]
foreach x [list $ground_left $ground_right] {
    paint::rect locali $x -0.085 [paint::um [expr {$x + 0.17}]] 0.795
}
foreach x [list $power_left $power_right] {
    paint::rect locali $x 1.605 [paint::um [expr {$x + 0.17}]] 2.805
}
paint::rect locali $out 0.465 $yr 1.935

paint::pin A $pad1 1.07 $pad2 1.40 input
paint::pin Y $out 1.07 $yr 1.40 output
paint::finish {A VGND VNB VPB VPWR Y}
