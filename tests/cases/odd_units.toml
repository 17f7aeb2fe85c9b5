# a common-centroid pair with an odd number of units a side
kit = "sky130"

[cell.pair_odd]
primitive = "pair"
mos = "nmos"
w = 2.0
l = 0.5
units = 3
