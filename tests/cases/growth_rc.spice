* rrsrc__inv_1, extracted by Magic
.subckt rrsrc__inv_1 A VGND VNB VPB VPWR Y
X0 Y__t0 A__t0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
X1 Y__t1 A__t1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
Rw0 Y Y__t0 315.19
Rw1 Y Y__t1 65.6672
Rw2 A A__t0 59.9113
Rw3 A A__t1 10.1225
Cw0 A Y 1.2764e-16
.ends rrsrc__inv_1
