.SUBCKT rrsrc__buf_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XMN0 an A n0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
XMN1 n0 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
XMP0 an A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XMN2 X an n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
XMN3 n1 an VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
XMN4 X an n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
XMN5 n2 an VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
XMP1 X an VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XMP2 X an VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
.ENDS rrsrc__buf_2
