* the drain of Xn tied to vss, a pin that has no strap
.subckt stage in out vdd vss
Xn vss in vss vss stage_n
Xp out out vdd vdd stage_p
.ends
