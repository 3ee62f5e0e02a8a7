kind = "analog"
kit = "sky130"
[library]
cells = ["relaxed_licon9"]
layout = "build/cases/relaxed_licon9_below.gds"
schematic = ""
