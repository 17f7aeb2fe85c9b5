# a mirror whose cascode finger is under the sky130 minimum width of 0.42 um
kit = "sky130"

[cell.mirror_narrow]
primitive = "mirror"
mos = "pmos"
w = 2.5
l = 1.0
cascode = {w = 0.3, l = 0.5}
ratio = 2
units = 2
