* a resistor array beside the input device
.subckt stage in out vdd vss
Xn out in vss vss stage_n
Xr out in out in vss res_s
Xp out out vdd vdd stage_p
.ends
