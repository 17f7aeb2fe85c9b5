# a MIM array of 3 x 3 units, which can't hold two devices in a common centroid
kit = "sky130"

[cell.cap_odd]
primitive = "caparray"
units = 3
unit = 8.0
