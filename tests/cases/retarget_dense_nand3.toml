kind = "analog"
kit = "sky130"
[library]
cells = ["rr12t__dense_nand3"]
layout = "build/test/cases/dense_nand3/gds/{cell}.gds"
lef = ["build/test/cases/dense_nand3/lef/{cell}.lef", "lef/rr12t/rr12t_site.lef"]
schematic = ""
tap = "rr12t__tap_1"
[[cell]]
name = "rr12t__dense_nand3"
row = true
[[cell]]
name = "rr12t__tap_1"
row = true
