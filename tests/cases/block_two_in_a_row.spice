* two input devices side by side in the lower row, in parallel
.subckt stage in out vdd vss
Xn1 out in vss vss stage_n
Xn2 out in vss vss stage_n
Xp out out vdd vdd stage_p
.ends
