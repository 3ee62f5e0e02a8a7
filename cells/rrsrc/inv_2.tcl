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
set n1 [paint::um [expr {$middle - 0.14 - 2 * $nl - 0.21}]]
set n2 [paint::um [expr {$n1 + $nl}]]
set n3 [paint::um [expr {$n2 + 0.21}]]
set n4 [paint::um [expr {$n3 + $nl}]]
set n5 [paint::um [expr {$middle + 0.14}]]
set n6 [paint::um [expr {$n5 + $nl}]]
set n7 [paint::um [expr {$n6 + 0.21}]]
set n8 [paint::um [expr {$n7 + $nl}]]
set p1 [paint::um [expr {$middle - 0.14 - $pl}]]
set p2 [paint::um [expr {$middle - 0.14}]]
set p3 [paint::um [expr {$middle + 0.14}]]
set p4 [paint::um [expr {$p3 + $pl}]]
set gl [paint::um [expr {$n1 - 0.225}]]
set gr [paint::um [expr {$n8 + 0.055}]]
set vl [paint::um [expr {$p1 - 0.225}]]
set vr [paint::um [expr {$p4 + 0.055}]]
set yc [paint::um [expr {$middle - 0.085}]]

# PULL-DOWN, TWO STACKED BRANCHES
paint::diff ndiff [paint::um [expr {$gl - 0.04}]] 0.37 [paint::um [expr {$gr + 0.21}]] 0.89
foreach {x1 x2} [list $n1 $n2 $n3 $n4 $n5 $n6 $n7 $n8] {
    paint::rect poly $x1 0.24 $x2 1.10
    paint::nfet $x1 0.37 $x2 0.89
}
paint::cut ndiffc $gl 0.545
paint::cut ndiffc $yc 0.545
paint::cut ndiffc $gr 0.545

# PULL-UP, TWO PARALLEL PFETS
paint::diff pdiff [paint::um [expr {$vl - 0.04}]] 1.56 [paint::um [expr {$vr + 0.21}]] 1.98
paint::rect poly $p1 1.02 $p2 2.11
paint::rect poly $p3 1.02 $p4 2.11
paint::pfet $p1 1.56 $p2 1.98
paint::pfet $p3 1.56 $p4 1.98
paint::cut pdiffc $vl 1.685
paint::cut pdiffc $yc 1.685
paint::cut pdiffc $vr 1.685

# One poly band joins all six gates under the Y strip.
paint::rect poly [paint::um [expr {min($n1, $p1)}]] 0.965 [paint::um [expr {max($n8, $p4)}]] 1.115

# INPUT
set cont [paint::um [expr {$middle - 0.505}]]
set pad1 [paint::um [expr {min($cont - 0.08, $p1)}]]
set pad2 [paint::um [expr {$middle - 0.255}]]
paint::cut polycont $cont 1.15
paint::rect locali $pad1 1.07 $pad2 1.40

# WIRING
set yr [paint::um [expr {$yc + 0.17}]]
paint::rect locali $gl -0.085 [paint::um [expr {$gl + 0.17}]] 0.795
paint::rect locali $gr -0.085 [paint::um [expr {$gr + 0.17}]] 0.795
paint::rect locali $vl 1.605 [paint::um [expr {$vl + 0.17}]] 2.805
paint::rect locali $vr 1.605 [paint::um [expr {$vr + 0.17}]] 2.805
paint::rect locali $yc 0.465 $yr 1.935

paint::pin A $pad1 1.07 $pad2 1.40 input
paint::pin Y $yc 1.07 $yr 1.40 output
paint::finish {A VGND VNB VPB VPWR Y}
