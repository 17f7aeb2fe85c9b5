# a pair whose drain is tied to the rail, though the table marks no strap on it
kit = "sky130"

[cell.pair_tied]
primitive = "pair"
mos = "nmos"
w = 2.0
l = 0.5
units = 2
ties = {da = "vss"}
