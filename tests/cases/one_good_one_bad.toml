# a good cell ahead of a bad one: the build must write neither
kit = "sky130"

[cell.pair_good]
primitive = "pair"
mos = "nmos"
w = 2.0
l = 0.5
units = 2

[cell.pair_bad]
primitive = "pair"
mos = "pmos"
w = 2.0
l = 0.1
units = 2
