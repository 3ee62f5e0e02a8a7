.SUBCKT rrsrc__inv_2 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
XMN2 Y A n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
XMN3 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
.ENDS rrsrc__inv_2
