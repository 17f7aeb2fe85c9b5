# a mirror whose cascode length is a string
kit = "sky130"

[cell.mirror_text]
primitive = "mirror"
mos = "pmos"
w = 2.5
l = 1.0
cascode = {w = 2.5, l = "0.5"}
ratio = 2
units = 2
