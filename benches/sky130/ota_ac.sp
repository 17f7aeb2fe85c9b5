ac: differential gain, UGB, phase margin, CM error and supply current of the sky130 OTA

* operating levels as fractions of the supply; the servo holds vod, which the header or the command gives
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

* differential input around icm, AC on both sides in antiphase
bp inp0 0 v = v(icm) + 0.5*v(servo)
bn inn0 0 v = v(icm) - 0.5*v(servo)
vacp inp inp0 dc 0 ac 0.5
vacn inn inn0 dc 0 ac 0.5 180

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

* balance with the servo, AC with the servo held, then the ramp with the servo held
.control
op
wrnodev op.ic
let held = v(integ)
alter vheld dc = $&held
alter vsel dc = 0
alter vmode dc = 1
ac dec 20 1 1g
let vodac = v(outp)-v(outn)
let gain = db(vodac)
meas ac gain_db find gain at=1
meas ac ugb when gain=0 fall=1
let phase = 180*cph(vodac)/pi
meas ac phase_ugb find phase at=ugb
let ugb_mhz = ugb/1e6
let pm_deg = 180 + phase_ugb
let magnitude_db = gain
let phase_deg = phase
wrdata bode.txt magnitude_db phase_deg
echo figure: gain_db = $&gain_db
echo figure: ugb_mhz = $&ugb_mhz
echo figure: pm_deg = $&pm_deg
alter vmode dc = 0
tran 0.1u 200u 0 50n
wrnodev end.ic
let cm = 1000*((v(outp)+v(outn))/2 - v(vcm))
let vodend = 1000*(v(outp)-v(outn))
let idd = 1e6*i(vsup)
meas tran cm_end find cm at=200u
meas tran vod_end find vodend at=200u
meas tran idd_end find idd at=200u
let cm_error_mv = abs(cm_end)
let vod_error_mv = vod_end - 1000*op1.v(target)
let servo_mv = 1000*op1.held
echo figure: cm_error_mv = $&cm_error_mv
echo figure: idd_ua = $&idd_end
echo figure: offset_mv = $&servo_mv
echo check: vod_error_mv = $&vod_error_mv
.endc
.end
