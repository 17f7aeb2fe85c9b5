# an array asked of a kit that does not exist
kit = "nokit"

[cell.array_n]
primitive = "array"
mos = "nmos"
w = 4.0
l = 2.0
devices = {d = ["ref", "ref", "vss", 2], t = ["tail", "ref", "vss", 8]}
