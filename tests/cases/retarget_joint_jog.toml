kind = "analog"
kit = "sky130"
[library]
cells = ["rr12t__joint_jog"]
layout = "build/test/cases/joint_jog/gds/{cell}.gds"
lef = ["build/test/cases/joint_jog/lef/{cell}.lef", "lef/rr12t/rr12t_site.lef"]
schematic = ""
tap = "rr12t__tap_1"
[[cell]]
name = "rr12t__joint_jog"
row = true
[[cell]]
name = "rr12t__tap_1"
row = true
