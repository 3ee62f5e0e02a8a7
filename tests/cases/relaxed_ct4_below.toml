kind = "analog"
kit = "sky130"
[library]
cells = ["relaxed_ct4"]
layout = "build/cases/relaxed_ct4_below.gds"
schematic = ""
