paint::begin nand2_1 7
paint::rails
paint::core_implants
paint::body_labels 1.015

# PULL-DOWN, SERIES A THEN B
paint::diff ndiff 0.70 0.37 2.44 0.89
paint::rect poly 0.965 0.24 1.465 1.10
paint::rect poly 1.675 0.24 2.175 1.10
paint::nfet 0.965 0.37 1.465 0.89
paint::nfet 1.675 0.37 2.175 0.89
paint::cut ndiffc 0.74 0.545
paint::cut ndiffc 2.23 0.545

# PULL-UP, PARALLEL
paint::diff pdiff 0.20 1.69 3.01 2.11
paint::rect poly 0.465 1.02 1.465 2.24
paint::rect poly 1.745 1.02 2.745 2.24
paint::pfet 0.465 1.69 1.465 2.11
paint::pfet 1.745 1.69 2.745 2.11
paint::cut pdiffc 0.24 1.815
paint::cut pdiffc 1.52 1.815
paint::cut pdiffc 2.80 1.815

# INPUTS
paint::cut polycont 0.60 1.17
paint::rect locali 0.52 1.09 1.30 1.42
paint::cut polycont 2.20 1.17
paint::rect locali 1.86 1.09 2.64 1.42

# WIRING
paint::rect locali 2.23 -0.085 2.40 0.795
paint::rect locali 0.24 1.735 0.41 2.805
paint::rect locali 2.80 1.735 2.97 2.805
paint::rect locali 0.74 0.465 0.91 0.795
paint::rect locali 0.74 0.545 1.69 0.715
paint::rect locali 1.52 0.545 1.69 2.065

paint::pin A 0.52 1.09 1.30 1.42 input
paint::pin B 1.86 1.09 2.64 1.42 input
paint::pin Y 1.52 1.09 1.69 1.42 output
paint::finish {A B VGND VNB VPB VPWR Y}
