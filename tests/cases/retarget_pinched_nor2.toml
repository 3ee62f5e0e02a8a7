kind = "analog"
kit = "sky130"
[library]
cells = ["rr12t__pinched_nor2"]
layout = "build/test/cases/pinched_nor2/gds/{cell}.gds"
lef = ["build/test/cases/pinched_nor2/lef/{cell}.lef", "lef/rr12t/rr12t_site.lef"]
schematic = ""
tap = "rr12t__tap_1"
[[cell]]
name = "rr12t__pinched_nor2"
row = true
[[cell]]
name = "rr12t__tap_1"
row = true
