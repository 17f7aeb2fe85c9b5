* two input devices in the lower row, two PMOS rows on vdd, and in past the load
.subckt stage in out mid vdd vss
Xa out in vss vss stage_n
Xb out in vss vss stage_n
Xp out out vdd vdd stage_p
Xq mid in vdd vdd stage_p
.ends
