cmloop: loop gain and phase margin of the common-mode feedback of the sky130 OTA

* runs on the circuit and ramp of benches/sky130/ota_ac.sp, given to benches/cmloop.py with --circuit

* balance with the servo, the loop gain with the servo held, then the ramp with the servo held
.control
op
wrnodev op.ic
let held = v(integ)
alter vheld dc = $&held
alter vsel dc = 0
alter vmode dc = 1

* the ac bench's differential input carries no AC here
alter @vacp[acmag] = 0
alter @vacn[acmag] = 0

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
