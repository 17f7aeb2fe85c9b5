* a cascode bias stack beside the input device, its series nodes joined inside the cell alone
.subckt stage in out vdd vss
Xn out in vss vss stage_n
Xs nn1 out nn2 nn3 nn4 nn5 vss ota_nstack
Xp out out vdd vdd stage_p
.ends
