* Xn gives three nets to a cell of four ports
.subckt stage in out vdd vss
Xn out in vss stage_n
Xp out out vdd vdd stage_p
.ends
