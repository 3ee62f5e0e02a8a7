* conb-like tie cell for the characteriser's tests, written by hand
.subckt rrsrc__conb_1 VGND VNB VPB VPWR HI LO
X0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
X1 LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
.ends rrsrc__conb_1
