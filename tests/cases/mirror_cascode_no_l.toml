# a mirror whose cascode unit has no length
kit = "sky130"

[cell.mirror_short]
primitive = "mirror"
mos = "pmos"
w = 2.5
l = 1.0
cascode = {w = 2.5}
ratio = 2
units = 2
