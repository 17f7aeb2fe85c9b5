halves: the top of the block 0.31 V above the supply at the operating point
.param vod=0

vsup vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vtarget target 0 dc {vod}
xdut lift outp outn 0 halves

* 0.31 V above vdd at the operating point, on vdd in the transients
vlift lift vdd dc 0.31 pwl(0 0 1 0)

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
