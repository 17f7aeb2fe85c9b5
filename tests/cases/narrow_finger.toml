# a pair whose finger is under the sky130 minimum width of 0.42 um
kit = "sky130"

[cell.pair_narrow]
primitive = "pair"
mos = "nmos"
w = 0.3
l = 0.5
units = 2
