# a MIM array whose unit is under the sky130 minimum capm width of 1.0 um
kit = "sky130"

[cell.cap_small]
primitive = "caparray"
units = 2
unit = 0.9
