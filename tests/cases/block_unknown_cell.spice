* Xp is of a cell that the table does not hold
.subckt stage in out vdd vss
Xn out in vss vss stage_n
Xp out out vdd vdd stage_q
.ends
