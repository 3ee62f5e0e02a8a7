paint::begin inv_1 4
paint::rails
paint::core_implants
paint::body_labels 1.015

# PULL-DOWN, TWO STACKED NFETS
paint::diff ndiff 0.135 0.37 1.675 0.89
paint::rect poly 0.40 0.24 0.80 1.10
paint::rect poly 1.01 0.24 1.41 1.10
paint::nfet 0.40 0.37 0.80 0.89
paint::nfet 1.01 0.37 1.41 0.89
paint::cut ndiffc 0.175 0.545
paint::cut ndiffc 1.465 0.545

# PULL-UP
paint::diff pdiff 0.135 1.69 1.675 2.11
paint::rect poly 0.40 1.02 1.40 2.24
paint::rect poly 0.40 1.02 1.41 1.56
paint::pfet 0.40 1.69 1.40 2.11
paint::cut pdiffc 0.175 1.815
paint::cut pdiffc 1.465 1.815

# INPUT
paint::cut polycont 0.52 1.17
paint::rect locali 0.44 1.09 1.02 1.42

# WIRING
paint::rect locali 0.175 -0.085 0.345 0.795
paint::rect locali 0.175 1.735 0.345 2.805
paint::rect locali 1.465 0.465 1.635 2.065

paint::pin A 0.44 1.09 1.02 1.42 input
paint::pin Y 1.465 1.09 1.635 1.42 output
paint::finish {A VGND VNB VPB VPWR Y}
