bias: reference current and gm of the tracking bias and its divider peer on sky130

* The copy drain sits at the folding node of the OTA, one PMOS saturation
* voltage under the supply. A 1 uA AC current into ref moves the copy gate;
* gm is the copy current over that gate voltage.
.param vfold={vdd-0.3}

* tracking bias: resistor array into a diode unit, copy unit to iout
vsuptrack supt 0 {vdd}
xtrack supt reft outt 0 bias_track
vtrack outt 0 {vfold}
iactrack 0 reft dc 0 ac 1u

* divider peer: the same copy unit with its gate on a resistor divider
vsupdivider supd 0 {vdd}
xdivider supd refd outd 0 bias_divider
vdivider outd 0 {vfold}
iacdivider 0 refd dc 0 ac 1u

.control
op
let iout = -i(vtrack)*1e6
echo track_iout_ua = $&iout
let iref = -i(vsuptrack)*1e6
echo track_ref_ua = $&iref
let iout = -i(vdivider)*1e6
echo divider_iout_ua = $&iout

ac lin 1 1k 1k
let gm = mag(i(vtrack))/mag(v(reft))*1e6
echo track_gm_us = $&gm
let gm = mag(i(vdivider))/mag(v(refd))*1e6
echo divider_gm_us = $&gm
.endc
.end
