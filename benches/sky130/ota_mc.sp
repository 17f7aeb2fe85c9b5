mc: input-referred offset of the sky130 OTA under mismatch

* runs on the circuit and ramp of benches/sky130/ota_ac.sp, given to benches/twostep.py with --circuit

* the servo balances the outputs, and the input difference that it applies is the offset
.control
op
wrnodev op.ic

* there is no second ramp, so the balanced point is also the end that twostep.py checks
wrnodev end.ic
let offset_mv = 1000*(v(inp)-v(inn))
let vod_error_mv = 1000*(v(outp)-v(outn)-v(target))
echo figure: offset_mv = $&offset_mv
echo check: vod_error_mv = $&vod_error_mv
.endc
.end
