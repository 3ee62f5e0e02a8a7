# A NOR2 whose VGND strip rises from the middle source contact to just
# below the two input pads, with one kit spacing to each. The pins land on
# the pads' facing ends and hold them, and when the y solve lifts the strip
# the relaxed li.3 no longer fits between them at this width.
paint::begin pinched_nor2 5
paint::rails
paint::core_implants
paint::body_labels 1.015

# PULL-DOWN, PARALLEL
paint::diff ndiff 0.285 0.37 1.445 0.79
foreach {x1 x2} {0.55 0.70 1.03 1.18} {
    paint::rect poly $x1 0.24 $x2 0.90
    paint::nfet $x1 0.37 $x2 0.79
}
paint::cut ndiffc 0.325 0.455
paint::cut ndiffc 0.795 0.58
paint::cut ndiffc 1.235 0.455

# PULL-UP, SERIES
# The series node has a contact of its own. It covers the strip's right
# edge in x, so a site inserted for the strip goes beside it, not through it.
paint::diff pdiff 0.135 1.56 1.645 1.98
paint::rect poly 0.40 1.23 0.75 2.11
paint::pfet 0.40 1.56 0.75 1.98
paint::rect poly 1.03 0.90 1.38 2.11
paint::pfet 1.03 1.56 1.38 1.98
foreach x {0.175 0.805 1.435} {
    paint::cut pdiffc $x 1.685
}

# INPUTS
# Pad A's poly stops 0.07 um short of the VGND contact, a gap that the
# compaction keeps, so the contact lines up with the strip's left edge.
paint::rect poly 0.42 0.90 0.725 1.23
foreach x {0.47 1.12} {
    paint::cut polycont $x 0.98
    paint::strip $x 0.90 1.23
}

# WIRING
paint::strip 0.795 0.085 0.83
paint::strip 0.175 1.605 2.805
paint::strip 0.805 1.605 1.935
paint::rect locali 0.245 0.455 0.575 0.625
paint::rect locali 1.155 0.455 1.755 0.625
paint::strip 1.585 0.455 1.935
paint::rect locali 1.435 1.605 1.755 1.935
foreach x {0.325 1.235} {
    paint::cut viali $x 0.455
}
paint::rect metal1 0.265 0.425 1.465 0.655

paint::pin A 0.47 0.90 0.64 1.23 input
paint::pin B 1.12 0.90 1.29 1.23 input
paint::pin Y 1.585 0.90 1.755 1.23 output
paint::finish {A B VGND VNB VPB VPWR Y}
