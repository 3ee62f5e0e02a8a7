.SUBCKT rrsrc__nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.5
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
.ENDS rrsrc__nand2_1
