* rrsrc__inv_1, extracted by Magic
.subckt rrsrc__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
Cw0 A Y 1.2764e-16
.ends rrsrc__inv_1
