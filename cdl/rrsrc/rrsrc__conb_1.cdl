.SUBCKT rrsrc__conb_1 VGND VNB VPB VPWR HI LO
*.PININFO VGND:I VNB:I VPB:I VPWR:I HI:O LO:O
XMN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.5
XMP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
.ENDS rrsrc__conb_1
