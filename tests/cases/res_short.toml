# a resistor array whose segment is under the sky130 minimum length of 0.5 um
kit = "sky130"

[cell.res_short]
primitive = "resarray"
w = 0.35
l = 0.45
segments = 4
