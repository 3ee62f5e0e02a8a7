.SUBCKT rrsrc__fill_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS rrsrc__fill_1
