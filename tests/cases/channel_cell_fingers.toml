# a routed channel with two fingers a device; the table gives no above row
kit = "sky130"

[cell.channel_bad]
primitive = "channel"
w = 2.0
l = 0.5
fingers = 2
below = [["a", "b", "c"], ["c", "a", "b"]]
