paint::begin tap_1 1
paint::rails
paint::implants {{NSDM -0.19 0.19} {PSDM 0.19 0.975} {NSDM 1.395 2.53} {PSDM 2.53 2.91}}

# SUBSTRATE TIE TO VGND
paint::rect pwell 0.02 0.20 0.44 0.96
paint::diff psubdiff 0.135 0.33 0.325 0.83
paint::cut psubdiffcont 0.145 0.495
paint::rect locali 0.145 -0.085 0.315 0.745

# WELL TIE TO VPWR
paint::diff nsubdiff 0.135 1.53 0.325 2.39
paint::cut nsubdiffcont 0.145 1.705
paint::cut nsubdiffcont 0.145 2.045
paint::rect locali 0.145 1.625 0.315 2.805

paint::finish {VGND VPWR} {CORE WELLTAP}
