* the gate of Xn on a net that nothing else meets and that is no port
.subckt stage in out vdd vss
Xn out loose vss vss stage_n
Xp out out vdd vdd stage_p
.ends
