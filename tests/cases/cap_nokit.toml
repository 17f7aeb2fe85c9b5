# a MIM array asked of a kit that does not exist
kit = "nokit"

[cell.cap_s]
primitive = "caparray"
units = 2
unit = 8.0
