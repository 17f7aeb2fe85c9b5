# a resistor array whose segment is under the sg13g2 minimum rppd width of 0.5 um
kit = "sg13g2"

[cell.res_narrow]
primitive = "resarray"
w = 0.45
l = 19.5
segments = 4
