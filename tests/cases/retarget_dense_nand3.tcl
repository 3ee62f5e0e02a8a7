# Three inputs on poly contacts about 0.5 um apart in one row between the
# device bands, their li1 on the adjacent tracks at x 0.69, 1.15 and
# 1.61 um, with Y crossing above the pFETs and VPWR of the middle pFET
# contact taken to the rail on met1.
paint::begin dense_nand3 6
paint::rails
paint::core_implants
paint::body_labels 1.015

# PULL-DOWN, SERIES A B C
paint::diff ndiff 0.335 0.37 2.075 0.79
foreach {x1 x2} {0.60 0.75 1.115 1.265 1.66 1.81} {
    paint::rect poly $x1 0.24 $x2 1.01
    paint::nfet $x1 0.37 $x2 0.79
}
paint::cut ndiffc 0.375 0.495
paint::cut ndiffc 1.865 0.495

# PULL-UP, PARALLEL
paint::diff pdiff 0.135 1.56 2.275 1.98
foreach {x1 x2} {0.40 0.75 1.03 1.38 1.66 2.01} {
    paint::rect poly $x1 1.34 $x2 2.11
    paint::pfet $x1 1.56 $x2 1.98
}
foreach x {0.175 0.805 1.435 2.065} {
    paint::cut pdiffc $x 1.685
}

# INPUT CONTACTS
foreach {x1 x2} {0.53 0.82 1.045 1.335 1.59 1.88} {
    paint::rect poly $x1 1.01 $x2 1.34
}
foreach x {0.59 1.105 1.65} {
    paint::cut polycont $x 1.09
    paint::rect locali $x 1.01 [paint::um [expr {$x + 0.17}]] 1.34
}
paint::rect locali 1.52 1.01 1.65 1.34

# WIRING
paint::rect locali 0.375 0.085 0.545 0.745
paint::rect locali 0.175 1.605 0.345 2.805
paint::rect locali 1.435 1.605 1.605 1.935
paint::cut viali 1.435 1.725
paint::rect metal1 1.405 1.665 1.635 2.96
paint::rect locali 0.805 1.605 0.975 2.275
paint::rect locali 0.805 2.105 2.235 2.275
paint::rect locali 2.065 0.415 2.235 2.275
paint::rect locali 1.865 0.415 2.235 0.745

paint::pin A 0.59 1.01 0.76 1.34 input
paint::pin B 1.105 1.01 1.275 1.34 input
paint::pin C 1.52 1.01 1.82 1.34 input
paint::pin Y 2.065 1.01 2.235 1.34 output
paint::finish {A B C VGND VNB VPB VPWR Y}
