bias_ramp: start of the tracking bias on a supply ramp, sky130

* Every node starts at zero, and the supply and the copy drain rise together in
* 10 us. A reference with a second, dead operating point would stay at zero.
.param vfold={vdd-0.3}

vsup sup 0 pwl(0 0 10u {vdd})

xtrack sup reft outt 0 bias_track
vtrack outt 0 pwl(0 0 10u {vfold})

.control
tran 10n 40u uic
let iout = -i(vtrack)*1e6
meas tran track_end_ua find iout at=40u
let settled = 0.9*track_end_ua
meas tran start_s when iout=$&settled rise=1
let start = start_s*1e6
echo track_start_us = $&start
.endc
.end
