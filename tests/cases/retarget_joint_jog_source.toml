kind = "analog"
kit = "sky130"
[library]
cells = ["rrsrc__joint_jog"]
layout = "build/test/cases/joint_jog/source_views/gds/{cell}.gds"
lef = ["build/test/cases/joint_jog/source_views/lef/{cell}.lef"]
schematic = ""
tap = "rrsrc__tap_1"
[[cell]]
name = "rrsrc__joint_jog"
row = true
[[cell]]
name = "rrsrc__tap_1"
row = true
