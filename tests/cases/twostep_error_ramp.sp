halves: a circuit that instantiates a subcircuit the netlist lacks

vsup vdd 0 dc {vdd} pwl(0 0 20n {vdd})
xdut vdd outp outn 0 thirds

* ramp
.control
tran 1n 30n
.endc

* operating point
.control
op
wrnodev op.ic
wrnodev end.ic
echo figure: outp_v = 0
echo check: vod_error_mv = 0
.endc
.end
