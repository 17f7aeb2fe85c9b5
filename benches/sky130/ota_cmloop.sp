cmloop: loop gain and phase margin of the common-mode feedback of the sky130 OTA

* operating levels as fractions of the supply; the servo holds vod, which the command gives
.param vcm_frac=0.57 vic_frac=0.57 ramp=20u

* the supply and the levels ramp from zero while mode is 0 and stand still while it is 1
vmode mode 0 dc 1
vrise rise 0 dc 0 pwl(0 0 {ramp} 1)
bscale scale 0 v = v(mode) + (1-v(mode))*v(rise)
bsup vdd0 0 v = {vdd}*v(scale)
vsup vdd0 vdd dc 0
vgnd vss 0 0
bvcm vcm 0 v = {vcm_frac*vdd}*v(scale)
bvic icm 0 v = {vic_frac*vdd}*v(scale)

* ideal servo: an integrator on the differential output while sel is 1, a unity feedback while
* follow is 1 (the ramp that starts the solve), the held value otherwise; the integrator's DC gain
* of 1e6 keeps its node from floating where the outputs are at a rail
vheld held 0 dc 0
vtarget target 0 dc {vod}
vsel sel 0 dc 1
vfollow follow 0 dc 0
bintegrate integ 0 i = v(sel)*1e-3*(v(outp)-v(outn)-v(target))
rservo integ 0 1g
cservo integ 0 1
bservo servo 0 v = v(sel)*v(integ) + v(follow)*(v(target)-v(outp)+v(outn)) + (1-v(sel)-v(follow))*v(held)

* differential input around icm
bp inp 0 v = v(icm) + 0.5*v(servo)
bn inn 0 v = v(icm) - 0.5*v(servo)

xdut inp inn outp outn vcm vdd vss ota
cloadp outp 0 2p
cloadn outn 0 2p

* ramp that gives the operating point its start
.control
alter vmode dc = 0
alter vsel dc = 0
alter vfollow dc = 1
tran 0.1u 30u 0 20n
.endc

* balance with the servo, the loop gain with the servo held, then the ramp with the servo held
.control
op
wrnodev op.ic
let held = v(integ)
alter vheld dc = $&held
alter vsel dc = 0
alter vmode dc = 1

* voltage injection, then current injection, at the break that benches/cmloop.py puts between rts and rt;
* the current source puts 1 into rt, so rt's own side takes the sense drains' current plus 1
alter @v.xdut.vinject[acmag] = 1
ac dec 20 10 10g
let tv = -v(xdut.rts)/v(xdut.rt)
alter @v.xdut.vinject[acmag] = 0
alter @i.xdut.iinject[acmag] = 1
ac dec 20 10 10g
let ti = -i(v.xdut.vinject)/(i(v.xdut.vinject) + 1)

* Middlebrook's double injection; the loop gain is positive at low frequency for negative feedback,
* and the continuous phase starts within 180 deg of zero, so the margin is 180 deg plus the phase
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase_deg = 180*cph(loop)/pi
wrdata cmloop.txt loop_db loop_phase_deg
meas ac ugf when loop_db=0 cross=1
meas ac phase_ugf find loop_phase_deg at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
echo figure: pm_deg = $&pm_deg
echo figure: ugf_mhz = $&ugf_mhz

alter vmode dc = 0
tran 0.1u 200u 0 50n
wrnodev end.ic
let vodend = 1000*(v(outp)-v(outn))
meas tran vod_end find vodend at=200u
let vod_error_mv = vod_end - 1000*op1.v(target)
echo check: vod_error_mv = $&vod_error_mv
.endc
.end
