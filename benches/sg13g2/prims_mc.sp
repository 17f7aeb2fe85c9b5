prims_mc: offset of the largest pair, output of the largest mirror and ratio of the largest resistor and MIM arrays under mismatch

* bias as in prims.sp: gates 0.6 vdd, drains 0.8 vdd, 10 uA per unit
.param vgn={0.6*vdd} vdn={0.8*vdd}
.param iunit=10u vshift=0.25

* pair_l, 8 units a side
xpl dal dbl gla glb sl 0 pair_l
vga gla 0 {vgn}
vid glb gla 0
vdal dal 0 {vdn}
vdbl dbl 0 {vdn}
itl sl 0 {16*iunit}

* mirror_l as in prims.sp: 20 uA in, output at half the supply, cascode gate 0.25 V above the input
vsup sup 0 {vdd}
xml inl outl vcl bdl 0 mirror_l
iinl sup inl {2*iunit}
ibdl sup bdl {iunit}
voutl outl 0 {vdd/2}
bvcl vcl 0 v=v(inl)+vshift

* res_l as in prims.sp: A and B from half the supply
vral ral 0 {0.5*vdd}
vrbl rbl 0 {0.5*vdd}
xrl ral 0 rbl 0 0 res_l

* cap_l: both top plates driven in one instance, each bottom plate held at 0 V by its own source
xcl ctl cbal ctl cbbl 0 cap_l
vctl ctl 0 dc 0 ac 1
vcbal cbal 0 0
vcbbl cbbl 0 0

.control
op
* output against four times the input, signed, in percent
let spread = 100*(abs(i(voutl))/80u - 1)
echo mirror_spread_pct = $&spread
* A against B, signed, in percent
let ratio = 100*(abs(i(vrbl))/abs(i(vral)) - 1)
echo res_ratio_spread_pct = $&ratio

* differential gate sweep, ample for a few mV of sigma
dc vid -50m 50m 0.25m
* vgb - vga where the drain currents are equal
meas dc voff when i(vdal)=i(vdbl)
let off = 1000*voff
echo pair_offset_mv = $&off
* capacitance of B against A at 1 MHz, signed, in percent
ac lin 1 1meg 1meg
let ratio = 100*(abs(imag(i(vcbbl)))/abs(imag(i(vcbal))) - 1)
echo cap_ratio_spread_pct = $&ratio

.endc
.end
