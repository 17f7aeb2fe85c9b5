prims: matching of the sky130 layout primitives

* bias levels, fractions of the supply
* nmos pairs: gates 0.6 vdd, drains 0.8 vdd
* pmos pair: gates 0.1 vdd, drains 0.1 vdd
* at tt, ss_hot and ff_cold: tail headroom 0.24 V or more, vds over 3.5 vdsat
.param vgn={0.6*vdd} vdn={0.8*vdd}
.param vgp={0.1*vdd} vdp={0.1*vdd}
* tail current per unit
.param iunit=10u

vsup sup 0 {vdd}

* pair_s, 2 units a side
xps das dbs gs gs ss 0 pair_s
vgs gs 0 {vgn}
vdas das 0 {vdn}
vdbs dbs 0 {vdn}
its ss 0 {4*iunit}

* pair_m, pmos, 4 units a side
xpm dam dbm gm gm sm sup pair_m
vgm gm 0 {vgp}
vdam dam 0 {vdp}
vdbm dbm 0 {vdp}
itm sup sm {8*iunit}

* pair_l, 8 units a side
xpl dal dbl gl gl sl 0 pair_l
vgl gl 0 {vgn}
vdal dal 0 {vdn}
vdbl dbl 0 {vdn}
itl sl 0 {16*iunit}

.control
op

* pairs, in percent of the mean
let ia = abs(i(vdas))
let ib = abs(i(vdbs))
let imb = 100*abs(ia-ib)/((ia+ib)/2)
echo pair_imbalance_pct = $&imb
let ia = abs(i(vdam))
let ib = abs(i(vdbm))
let imb = 100*abs(ia-ib)/((ia+ib)/2)
echo pair_imbalance_pct = $&imb
let ia = abs(i(vdal))
let ib = abs(i(vdbl))
let imb = 100*abs(ia-ib)/((ia+ib)/2)
echo pair_imbalance_pct = $&imb
.endc
.end
