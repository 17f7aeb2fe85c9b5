* two nets that cross between the rows, each the drain of one device and the gate of the other
.subckt stage a b vdd vss
Xn a b vss vss stage_n
Xp b a vdd vdd stage_p
.ends
