# a resistor array with an odd number of segments, a good cell ahead of it
kit = "sky130"

[cell.res_good]
primitive = "resarray"
w = 0.35
l = 3.5
segments = 4

[cell.res_odd]
primitive = "resarray"
w = 0.35
l = 3.5
segments = 3
