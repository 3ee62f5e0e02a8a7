# A NOR4 whose input pads alternate with the li1 strips of its nFET
# contacts, one kit spacing apart. At the relaxed li.3 no pad has a free
# track crossing, and each takes a site of its own.
paint::begin crowded_nor4 8
paint::rails
paint::core_implants
paint::body_labels 1.015

# PULL-DOWN, PARALLEL
paint::diff ndiff 0.135 0.37 3.105 0.79
foreach x {0.525 1.205 1.885 2.565} {
    set x2 [paint::um [expr {$x + 0.15}]]
    paint::rect poly $x 0.24 $x2 0.90
    paint::nfet $x 0.37 $x2 0.79
}
foreach x {0.175 0.855 1.535 2.215 2.895} {
    paint::cut ndiffc $x 0.455
}

# PULL-UP, SERIES
paint::diff pdiff 0.135 1.56 3.105 1.98
foreach x {0.425 1.105 1.785 2.465} {
    set x2 [paint::um [expr {$x + 0.35}]]
    paint::rect poly $x 0.90 $x2 2.11
    paint::pfet $x 1.56 $x2 1.98
}
paint::cut pdiffc 0.175 1.685
paint::cut pdiffc 2.895 1.685

# INPUTS
foreach x {0.515 1.195 1.875 2.555} {
    paint::cut polycont $x 0.98
    paint::strip $x 0.90 1.23
}

# WIRING
# The strips reach 0.17 um above the pads, so no landing clears them there.
foreach x {0.175 1.535} {
    paint::strip $x 0.375 1.40
    paint::cut viali $x 0.455
}
paint::strip 2.895 0.375 1.935
paint::cut viali 2.895 0.455
foreach x {0.855 2.215} {
    paint::strip $x 0.085 1.40
}
paint::strip 0.175 1.605 2.805
paint::rect metal1 0.115 0.425 3.125 0.655

paint::pin A 0.515 0.90 0.685 1.23 input
paint::pin B 1.195 0.90 1.365 1.23 input
paint::pin C 1.875 0.90 2.045 1.23 input
paint::pin D 2.555 0.90 2.725 1.23 input
paint::pin Y 2.895 0.90 3.065 1.23 output
paint::finish {A B C D VGND VNB VPB VPWR Y}
