# an array with two devices of an odd unit count in a row
kit = "sky130"

[cell.array_odd]
primitive = "array"
mos = "nmos"
w = 4.0
l = 2.0
devices = {d = ["ref", "ref", "vss", 1], t = ["tail", "ref", "vss", 3], c = ["cmfb", "ref", "vss", 4]}
