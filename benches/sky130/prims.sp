prims: matching of the sky130 layout primitives

* bias levels, fractions of the supply
* nmos pairs: gates 0.6 vdd, drains 0.8 vdd
* pmos pair: gates 0.1 vdd, drains 0.1 vdd
* at tt, ss_hot and ff_cold: tail headroom 0.24 V or more, vds over 3.5 vdsat
.param vgn={0.6*vdd} vdn={0.8*vdd}
.param vgp={0.1*vdd} vdp={0.1*vdd}
* tail current per unit
.param iunit=10u
* mirrors: 10 uA per reference unit, output at half the supply,
* cascode gate 0.4 V past the mirror gate (above it for nmos, below for pmos)
.param vshift=0.4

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

* mirror_s, nmos 1:1, 2 reference units
xms ins outs vcs 0 mirror_s
iins sup ins {2*iunit}
vouts outs 0 {vdd/2}
bvcs vcs 0 v=v(ins)+vshift

* mirror_m, pmos 1:2, source pin tied to the supply here
xmm inm outm vcm sup sup mirror_m
iinm inm 0 {2*iunit}
voutm outm 0 {vdd/2}
bvcm vcm 0 v=v(inm)-vshift

* mirror_l, nmos 1:4, with its bias diode fed one unit current
xml inl outl vcl bdl 0 mirror_l
iinl sup inl {2*iunit}
ibdl sup bdl {iunit}
voutl outl 0 {vdd/2}
bvcl vcl 0 v=v(inl)+vshift

* resistor arrays: A and B each from half the supply to ground, the substrate at ground
.param vres={0.5*vdd}
vras ras 0 {vres}
vrbs rbs 0 {vres}
xrs ras 0 rbs 0 0 res_s
vram ram 0 {vres}
vrbm rbm 0 {vres}
xrm ram 0 rbm 0 0 res_m
vral ral 0 {vres}
vrbl rbl 0 {vres}
xrl ral 0 rbl 0 0 res_l

* capacitor arrays, twice each: A's top plate driven in the first copy and B's in the second,
* every other pin held at 0 V, so each bottom plate source carries one capacitor's current
xcas ctas cbas 0 0 0 cap_s
vctas ctas 0 dc 0 ac 1
vcbas cbas 0 0
xcbs 0 0 ctbs cbbs 0 cap_s
vctbs ctbs 0 dc 0 ac 1
vcbbs cbbs 0 0
xcam ctam cbam 0 0 0 cap_m
vctam ctam 0 dc 0 ac 1
vcbam cbam 0 0
xcbm 0 0 ctbm cbbm 0 cap_m
vctbm ctbm 0 dc 0 ac 1
vcbbm cbbm 0 0
xcal ctal cbal 0 0 0 cap_l
vctal ctal 0 dc 0 ac 1
vcbal cbal 0 0
xcbl 0 0 ctbl cbbl 0 cap_l
vctbl ctbl 0 dc 0 ac 1
vcbbl cbbl 0 0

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

* mirrors, output against the drawn ratio times the input, in percent
let err = 100*abs(abs(i(vouts))/20u - 1)
echo mirror_error_pct = $&err
let err = 100*abs(abs(i(voutm))/40u - 1)
echo mirror_error_pct = $&err
let err = 100*abs(abs(i(voutl))/80u - 1)
echo mirror_error_pct = $&err

* resistor arrays, A against B in percent, and the resistance of A
let ra = v(ras)/abs(i(vras))
let err = 100*abs(ra/(v(rbs)/abs(i(vrbs))) - 1)
echo res_ratio_error_pct = $&err
echo res_s_a_ohm = $&ra
let ra = v(ram)/abs(i(vram))
let err = 100*abs(ra/(v(rbm)/abs(i(vrbm))) - 1)
echo res_ratio_error_pct = $&err
echo res_m_a_ohm = $&ra
let ra = v(ral)/abs(i(vral))
let err = 100*abs(ra/(v(rbl)/abs(i(vrbl))) - 1)
echo res_ratio_error_pct = $&err
echo res_l_a_ohm = $&ra

* capacitor arrays at 1 MHz, A against B in percent, and the capacitance of A in fF
ac lin 1 1meg 1meg
let ca = abs(imag(i(vcbas)))/(2*pi*1e6)*1e15
let err = 100*abs(ca/(abs(imag(i(vcbbs)))/(2*pi*1e6)*1e15) - 1)
echo cap_ratio_error_pct = $&err
echo cap_s_a_ff = $&ca
let ca = abs(imag(i(vcbam)))/(2*pi*1e6)*1e15
let err = 100*abs(ca/(abs(imag(i(vcbbm)))/(2*pi*1e6)*1e15) - 1)
echo cap_ratio_error_pct = $&err
echo cap_m_a_ff = $&ca
let ca = abs(imag(i(vcbal)))/(2*pi*1e6)*1e15
let err = 100*abs(ca/(abs(imag(i(vcbbl)))/(2*pi*1e6)*1e15) - 1)
echo cap_ratio_error_pct = $&err
echo cap_l_a_ff = $&ca
.endc
.end
