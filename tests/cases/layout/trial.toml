# Trial cell of the drawing recipes, for DRC and LVS
kind = "analog"
kit = "sky130"

[library]
cells = ["layout_trial"]
layout = "build/layout/{cell}.gds"
schematic = "tests/cases/layout/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -20
res = "low"
cap = "low"

