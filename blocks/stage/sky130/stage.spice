* stage: a common-source NMOS into a diode-connected PMOS load, sky130, hand-written from the cells of cells/sky130.toml
.include "../../../cells/sky130/stage_n.spice"
.include "../../../cells/sky130/stage_p.spice"

.subckt stage in out vdd vss
Xn out in vss vss stage_n
Xp out out vdd vdd stage_p
.ends
