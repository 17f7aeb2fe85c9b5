halves: the ground of the block 0.31 V below ground at the end of the second ramp
.param vod=0

vsup vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vtarget target 0 dc {vod}
xdut vdd outp outn sag halves

* on ground at the operating point, 0.31 V below it from 25 ns
vsag sag 0 dc 0 pwl(0 0 25n 0 26n -0.31)

* ramp
.control
tran 1n 30n
.endc

* operating point, then the ramp again
.control
op
wrnodev op.ic
tran 1n 30n
wrnodev end.ic
let vodend = 1000*(v(outp)-v(outn))
let idd = -1e6*i(vsup)
meas tran vod_end find vodend at=30n
meas tran outp_end find v(outp) at=30n
meas tran idd_end find idd at=30n
let vod_error_mv = vod_end - 1000*op1.v(target)
echo figure: outp_v = $&outp_end
echo figure: idd_ua = $&idd_end
echo check: vod_error_mv = $&vod_error_mv
.endc
.end
