* stage: a common-source NMOS into a diode-connected PMOS load, sg13g2, hand-written from the cells of cells/sg13g2.toml
.include "../../../cells/sg13g2/stage_n.spice"
.include "../../../cells/sg13g2/stage_p.spice"

.subckt stage in out vdd vss
Xn out in vss vss stage_n
Xp out out vdd vdd stage_p
.ends
