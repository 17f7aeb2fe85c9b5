# a resistor array whose segment is under the one sky130 width of res_xhigh_po_0p35
kit = "sky130"

[cell.res_narrow]
primitive = "resarray"
w = 0.3
l = 3.5
segments = 4
