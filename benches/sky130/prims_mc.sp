prims_mc: offset of the largest pair under mismatch

* bias as in prims.sp: gates 0.6 vdd, drains 0.8 vdd, 10 uA per unit
.param vgn={0.6*vdd} vdn={0.8*vdd}
.param iunit=10u

* pair_l, 8 units a side
xpl dal dbl gla glb sl 0 pair_l
vga gla 0 {vgn}
vid glb gla 0
vdal dal 0 {vdn}
vdbl dbl 0 {vdn}
itl sl 0 {16*iunit}

.control
* differential gate sweep, ample for a few mV of sigma
dc vid -50m 50m 0.25m
* vgb - vga where the drain currents are equal
meas dc voff when i(vdal)=i(vdbl)
let off = 1000*voff
echo pair_offset_mv = $&off
.endc
.end
