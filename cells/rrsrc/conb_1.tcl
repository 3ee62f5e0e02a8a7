set pl [paint::size pl 0.50]
set nl [paint::size nl 0.50]
set sites 4
paint::begin conb_1 $sites
paint::rails
paint::core_implants
paint::body_labels 1.015

# The pFET sits right of the nFET, so each gate's poly contact fits between
# the rows beside the other gate's endcap (poly.2). The nFET gate takes HI
# at the left and the pFET gate LO at the right. Each contact's NPC must stay
# 0.27 um inside the side edges, because a kit neighbour's NPC can reach its
# own edge (npc.2). Three sites hold the cell only with an li1 jog whose
# strips overlap by less than li.1, which the retargeter does not carry.
set width $paint::width
set n1 0.40
set n2 [paint::um [expr {$n1 + $nl}]]
set p2 [paint::um [expr {$width - 0.40}]]
set p1 [paint::um [expr {$p2 - $pl}]]

# PULL-DOWN, VGND AT THE LEFT, LO AT THE RIGHT
set lo [paint::um [expr {$n2 + 0.055}]]
paint::diff ndiff 0.135 0.37 [paint::um [expr {$lo + 0.21}]] 0.89
paint::nfet $n1 0.37 $n2 0.89
paint::cut ndiffc 0.175 0.545
paint::cut ndiffc $lo 0.545

# PULL-UP, HI AT THE LEFT, VPWR AT THE RIGHT
set hi [paint::um [expr {$p1 - 0.225}]]
set vp [paint::um [expr {$p2 + 0.055}]]
paint::diff pdiff [paint::um [expr {$hi - 0.04}]] 1.56 [paint::um [expr {$vp + 0.21}]] 1.98
paint::pfet $p1 1.56 $p2 1.98
paint::cut pdiffc $hi 1.685
paint::cut pdiffc $vp 1.685

# NFET GATE, FROM HI
# Each contact pad shares an outer edge with its gate's poly, and each li1
# turn shares one with its strip, so the retargeter keeps the joints as wide
# as the pads. The cuts keep 0.19 um from the nFET diffusion (licon.14) and
# 0.235 um from the pFET diffusion (licon.9 with psdm.5a).
set hx [paint::um [expr {$n1 + 0.08}]]
paint::rect poly $n1 0.24 $n2 1.02
paint::rect poly $n1 1.02 [paint::um [expr {$hx + 0.25}]] 1.30
paint::cut polycont $hx 1.08

# PFET GATE, FROM LO
set lx [paint::um [expr {$p2 - 0.25}]]
paint::rect poly $p1 1.43 $p2 2.11
paint::rect poly [paint::um [expr {$lx - 0.08}]] 1.105 $p2 1.43
paint::cut polycont $lx 1.155

# WIRING
set hi_right [paint::um [expr {$hi + 0.17}]]
set lo_left [paint::um [expr {$lo - 0.08}]]
set lo_right [paint::um [expr {$lx + 0.17}]]
paint::rect locali 0.175 -0.085 0.345 0.795
paint::rect locali $vp 1.605 [paint::um [expr {$vp + 0.17}]] 2.805
paint::rect locali $n1 1.08 $hi_right 1.25
paint::rect locali $hi 1.25 $hi_right 1.935
paint::rect locali $lo_left 0.545 $lo_right 0.715
paint::rect locali $lx 0.715 $lo_right 1.405

paint::pin HI $n1 1.08 $hi_right 1.25 output
paint::pin LO $lo_left 0.545 $lo_right 0.715 output
paint::finish {VGND VNB VPB VPWR HI LO}
