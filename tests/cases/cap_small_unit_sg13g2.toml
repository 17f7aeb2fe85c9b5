# a MIM array whose unit is under the sg13g2 minimum MIM area of 1.3 um2 (a square of 1.145 um)
kit = "sg13g2"

[cell.cap_small]
primitive = "caparray"
units = 2
unit = 1.1
