* conb-like tie cell of resistors, whose levels the test sets
* The transistor of ngspice's own BSIM4 has every terminal on VGND, so it
* carries no current and gives the run a threshold to read.
.subckt rrsrc__conb_1 VGND VNB VPB VPWR HI LO
Rhi_up VPWR HI @HI_UP@
Rhi_down HI VGND @HI_DOWN@
Rlo_up VPWR LO @LO_UP@
Rlo_down LO VGND @LO_DOWN@
Mdummy VGND VGND VGND VGND dummy w=1u l=1u
.model dummy nmos level=54 version=4.5
.ends rrsrc__conb_1
