# An inverter whose nFET source takes two cuts stacked in y, at the kit's
# licon.2 and licon.5a inside its W of 0.59 um. NSDM is raised to enclose
# the taller diffusion.
paint::begin stacked_inv 4
paint::rails
paint::implants {{NSDM -0.19 1.10} {PSDM 1.355 2.91}}
paint::body_labels 1.015

# PULL-DOWN
paint::diff ndiff 0.595 0.37 1.295 0.96
paint::rect poly 0.86 0.24 1.01 1.25
paint::nfet 0.86 0.37 1.01 0.96
paint::cut ndiffc 0.635 0.58
paint::cut ndiffc 1.065 0.41
paint::cut ndiffc 1.065 0.75

# PULL-UP
paint::diff pdiff 0.595 1.56 1.475 1.98
paint::rect poly 0.86 1.25 1.21 2.11
paint::pfet 0.86 1.56 1.21 1.98
paint::cut pdiffc 0.635 1.685
paint::cut pdiffc 1.265 1.685

# INPUT
paint::rect poly 0.165 0.92 0.465 1.25
paint::rect poly 0.465 1.10 0.86 1.25
paint::cut polycont 0.215 1.00
paint::strip 0.215 0.92 1.25

# WIRING
paint::strip 1.065 0.085 1.00
paint::strip 0.635 0.50 1.935
paint::strip 1.265 1.605 2.805

paint::pin A 0.215 0.92 0.385 1.25 input
paint::pin Y 0.635 1.07 0.805 1.40 output
paint::finish {A VGND VNB VPB VPWR Y}
