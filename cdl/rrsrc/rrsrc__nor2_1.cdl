.SUBCKT rrsrc__nor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 Y A na VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
XMN1 na A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
XMN2 Y B nb VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
XMN3 nb B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.4
XMP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XMP1 Y B p1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
.ENDS rrsrc__nor2_1
