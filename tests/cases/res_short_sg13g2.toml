# a resistor array whose segment is under the sg13g2 minimum rppd length of 0.5 um
kit = "sg13g2"

[cell.res_short]
primitive = "resarray"
w = 0.5
l = 0.4
segments = 2
