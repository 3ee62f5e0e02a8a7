kind = "cells"
kit = "sky130"

[[corner]]
name = "fs_025C_0v30"
process = "fs"
vdd = 0.30
temp = 25
