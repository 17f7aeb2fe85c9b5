# a pair whose finger is under the sg13g2 minimum width of 0.15 um
kit = "sg13g2"

[cell.pair_narrow]
primitive = "pair"
mos = "nmos"
w = 0.1
l = 0.5
units = 2
