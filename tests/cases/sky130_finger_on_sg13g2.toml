# a pair finger that holds its four straps at the sky130 pitch, asked of sg13g2
kit = "sg13g2"

[cell.pair_narrow]
primitive = "pair"
mos = "nmos"
w = 1.6
l = 0.5
units = 2
