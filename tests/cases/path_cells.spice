* Port lines of the chain's cells as signoff extract writes them.
.subckt rrsrc__inv_1 A VGND VNB VPB VPWR Y
.ends rrsrc__inv_1
.subckt rrsrc__nand2_1 A B VGND VNB VPB VPWR Y
.ends rrsrc__nand2_1
.subckt rrsrc__nor2_1 A B VGND VNB VPB VPWR Y
.ends rrsrc__nor2_1
.subckt rrsrc__aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
.ends rrsrc__aoi21_1
.subckt rrsrc__oai21_1 A1 A2 B1 VGND VNB VPB VPWR Y
.ends rrsrc__oai21_1
.subckt rrsrc__inv_2 A VGND VNB VPB VPWR Y
.ends rrsrc__inv_2
.subckt rrsrc__buf_2 A VGND VNB VPB VPWR X
.ends rrsrc__buf_2
