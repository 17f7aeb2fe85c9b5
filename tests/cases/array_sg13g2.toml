# the devices of array_sky130.toml on sg13g2, the copies and tops on narrower and shorter units
kit = "sg13g2"

# copies of a bias diode in two rows, the diode's units in the middle of each
[cell.array_n]
primitive = "array"
mos = "nmos"
w = 2.0
l = 1.0
rows = 2
devices = {d = ["ref", "ref", "vss", 2], t = ["tail", "ref", "vss", 8], c = ["cmfb", "ref", "vss", 4]}

# PMOS tops with a diode of a second gate net, which takes the middle of the row
[cell.array_p]
primitive = "array"
mos = "pmos"
w = 2.0
l = 1.0
devices = {a = ["f1", "vbp", "vdd", 4], b = ["f2", "vbp", "vdd", 8], s = ["vcp", "vcp", "vdd", 1]}

# cascodes over their bias stack, no net on the rail but the dummies
[cell.array_c]
primitive = "array"
mos = "nmos"
w = 4.0
l = 1.0
rows = 2
devices = {a = ["o1", "vc", "x1", 4], b = ["o2", "vc", "x2", 4], s = ["vc", "vc", "x3", 2]}
