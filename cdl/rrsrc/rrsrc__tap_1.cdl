.SUBCKT rrsrc__tap_1 VGND VPWR
*.PININFO VGND:I VPWR:I
* The well is tied to VPWR and the substrate to VGND inside the cell, so
* neither appears as a pin.
.ENDS rrsrc__tap_1
