# an array whose tail units do not share evenly over its rows
kit = "sky130"

[cell.array_rows]
primitive = "array"
mos = "nmos"
w = 4.0
l = 2.0
rows = 2
devices = {d = ["ref", "ref", "vss", 2], t = ["tail", "ref", "vss", 3]}
