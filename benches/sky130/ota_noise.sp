noise: input-referred noise density of the sky130 OTA

* runs on the circuit and ramp of benches/sky130/ota_ac.sp, given to benches/twostep.py with --circuit

* balance with the servo, then its value held
.control
op
wrnodev op.ic
wrnodev end.ic
let vod_error_mv = 1000*(v(outp)-v(outn)-v(target))
let held = v(integ)
alter vheld dc = $&held
alter vsel dc = 0

* the differential output referred to vacp alone, which moves inp - inn one for one
alter @vacn[acmag] = 0
alter @vacp[acmag] = 1
noise v(outp,outn) vacp dec 10 1k 10meg
setplot noise1
let vn = 1e9*inoise_spectrum
wrdata noise.txt vn

* ngspice measures no noise analysis, so the figure comes from a run at 100 kHz alone
noise v(outp,outn) vacp lin 1 100k 100k
setplot noise3
let vn_nv = 1e9*inoise_spectrum
let at_hz = frequency
echo figure: vn_nv = $&vn_nv
echo check: at_hz = $&at_hz
echo check: vod_error_mv = $&op1.vod_error_mv
.endc
.end
