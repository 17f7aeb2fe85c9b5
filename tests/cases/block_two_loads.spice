* two PMOS rows on vdd, and in runs from the lower row to the upper one past the load
.subckt stage in out mid vdd vss
Xa out in vss vss stage_n
Xp out out vdd vdd stage_p
Xq mid in vdd vdd stage_p
.ends
