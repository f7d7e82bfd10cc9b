# The front end and its regions as drawn, for DRC, LVS and Magic's extraction before the sign-off
kind = "analog"
kit = "sky130"

[library]
cells = ["tia_core", "input_dac", "supply_filter", "photodiode_filter", "rx_frontend"]
layout = "build/layout/{cell}.gds"
schematic = "ip/rx_frontend.spice"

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
