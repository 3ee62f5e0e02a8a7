set pl [paint::size pl 1.0]
set nl [paint::size nl 0.40]

# An inv_1 stage on the left drives an inv_2 stage on the right. The stages
# keep separate diffusion, 0.27 um apart (difftap.3), because the inner
# node of the first is the input of the second.
set first [expr {max($pl, 2 * $nl + 0.21)}]
set second [expr {max(2 * $nl + 0.21, $pl)}]
set span [expr {$first + 0.055 + 0.17 + 0.04 + 0.27 + 0.04 + 0.225 + 0.14 + 0.14 + 2 * $second}]
set sites [paint::sites_for $span]
paint::begin buf_2 $sites
paint::rails
paint::core_implants
paint::body_labels 1.015

# The inv_2 stage keeps 0.40 um from the right edge; its middle is taken
# down onto an x track of the target template, so X lands where it stands.
set width [expr {$sites * 0.46}]
set x0 0.40
set middle [expr {$width - 0.40 - $second - 0.14}]
set middle [paint::um [expr {0.23 + 0.46 * floor(($middle - 0.23) / 0.46 + 1e-9)}]]

# FIRST STAGE
set an [paint::um [expr {$x0 + $first + 0.055}]]
set an_end [paint::um [expr {$an + 0.21}]]
set s1 [paint::um [expr {$x0 + $nl}]]
set s2 [paint::um [expr {$x0 + $nl + 0.21}]]
set s3 [paint::um [expr {$x0 + 2 * $nl + 0.21}]]
set sp [paint::um [expr {$x0 + $pl}]]
paint::diff ndiff 0.135 0.37 $an_end 0.89
paint::rect poly $x0 0.24 $s1 1.10
paint::rect poly $s2 0.24 $s3 1.10
paint::nfet $x0 0.37 $s1 0.89
paint::nfet $s2 0.37 $s3 0.89
paint::cut ndiffc 0.175 0.545
paint::cut ndiffc $an 0.545
paint::diff pdiff 0.135 1.56 $an_end 1.98
paint::rect poly $x0 1.02 $sp 2.11
paint::rect poly $x0 1.02 [paint::um [expr {$x0 + $first}]] 1.40
paint::pfet $x0 1.56 $sp 1.98
paint::cut pdiffc 0.175 1.685
paint::cut pdiffc $an 1.685

# SECOND STAGE, TWO STACKED BRANCHES AND TWO PARALLEL PFETS
if {$middle - 0.14 - max(2 * $nl + 0.21, $pl) - 0.225 - 0.04 - $an_end < 0.27 - 1e-9} {
    error "the stages of buf_2 are closer than difftap.3"
}
set contacts [paint::inverter_pair $middle $nl $pl]
dict with contacts {}

# INPUT
set pad_a [paint::um [expr {min(1.02, $an - 0.17)}]]
paint::cut polycont 0.52 1.15
paint::rect locali 0.44 1.07 $pad_a 1.40

# The inner node crosses between the second stage's supply strips to its
# poly contact.
set cont [paint::um [expr {$middle - 0.505}]]
set inner [paint::um [expr {$middle - 0.255}]]
paint::cut polycont $cont 1.15
paint::rect locali $an 0.465 [paint::um [expr {$an + 0.17}]] 1.935
paint::rect locali $an 1.07 $inner 1.40

# WIRING
set xr [paint::um [expr {$out + 0.17}]]
foreach x [list 0.175 $ground_left $ground_right] {
    paint::rect locali $x -0.085 [paint::um [expr {$x + 0.17}]] 0.795
}
foreach x [list 0.175 $power_left $power_right] {
    paint::rect locali $x 1.605 [paint::um [expr {$x + 0.17}]] 2.805
}
paint::rect locali $out 0.465 $xr 1.935

paint::pin A 0.44 1.07 $pad_a 1.40 input
paint::pin X $out 1.07 $xr 1.40 output
paint::finish {A VGND VNB VPB VPWR X}
