# An inverter whose input contact sits left of both gates, on a poly pad
# that overlaps each gate's strip by 0.27 um, under an li1 pad that steps up
# to a strip overlapping it by 0.30 um. The pads lie further from the left
# edge than the relaxed rules need, while the gates and that strip are
# packed tight. A solve that holds only the order of the joints' edges moves
# those right with the margins and leaves the pads behind.
paint::begin joint_jog 3
paint::rails
paint::core_implants
paint::body_labels 1.015

# PULL-DOWN
paint::diff ndiff 0.135 0.37 1.21 0.89
paint::rect poly 0.40 0.24 0.80 1.02
paint::nfet 0.40 0.37 0.80 0.89
paint::cut ndiffc 0.175 0.545
paint::cut ndiffc 1.00 0.545

# PULL-UP
paint::diff pdiff 0.135 1.56 1.21 1.98
paint::rect poly 0.40 1.33 0.75 2.11
paint::pfet 0.40 1.56 0.75 1.98
paint::cut pdiffc 0.175 1.685
paint::cut pdiffc 1.00 1.685

# INPUT
paint::rect poly 0.29 1.02 0.67 1.33
paint::cut polycont 0.37 1.08
paint::rect locali 0.29 1.08 0.815 1.25
paint::rect locali 0.515 1.25 0.83 1.80

# WIRING
paint::rect locali 0.175 -0.085 0.345 0.795
paint::rect locali 0.175 1.605 0.345 2.805
paint::rect locali 1.00 0.465 1.17 1.935

paint::pin A 0.515 1.25 0.83 1.45 input
paint::pin Y 1.00 1.08 1.17 1.25 output
paint::finish {A VGND VNB VPB VPWR Y}
