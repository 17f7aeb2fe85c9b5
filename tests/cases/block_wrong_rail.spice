* the source of Xn tied to vdd, which its strap can't reach
.subckt stage in out vdd vss
Xn out in vdd vss stage_n
Xp out out vdd vdd stage_p
.ends
