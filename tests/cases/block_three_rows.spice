* out runs from the lower row to the upper one past the middle row, and both lower rows are on vss
.subckt stage in out mid vdd vss
Xa out in vss vss stage_n
Xb mid in vss vss stage_n
Xp out out vdd vdd stage_p
.ends
