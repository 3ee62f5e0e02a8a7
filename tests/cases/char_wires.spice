* wire resistors around the limit of char::floored
.subckt wires A Y VGND VPWR
Rw0 VPWR n1 0.999
Rw1 n1 n2 1
Rw2 n2 Y 1.001
Rw3 VGND n3 0.00131247
C0 Y VGND 1e-15
.ends
