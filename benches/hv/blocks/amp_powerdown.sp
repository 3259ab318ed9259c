* divtap_hv amplifier power-down, wake and clamp leakage

.param code=63 step_codes=0 step_time=1 rtap=85k cfw=28u line_residual=0 pd_on=1 clamp_on=1
.include $ROOT/benches/hv/blocks/amp_fixture.sp
vprobe fbi fbo 0

.control
save v(out) i(vddhsrc) i(vclampi)

* Power-down, clamp asserted
tran 10n 20u
let n = length(time) - 1
let out_pd_mv = v(out)[n] * 1000
let iddh_pd_na = -i(vddhsrc)[n] * 1e9
echo "out_pd_mv = $&out_pd_mv"
echo "iddh_pd_na = $&iddh_pd_na"

* Wake with the clamp still asserted
alterparam pd_on = 0
reset
tran 10n 20u
let n = length(time) - 1
let out_wake_mv = v(out)[n] * 1000
let clamp_wake_ua = i(vclampi)[n] * 1e6
echo "out_wake_mv = $&out_wake_mv"
echo "clamp_wake_ua = $&clamp_wake_ua"

* Operation at code 63, clamp released
alterparam clamp_on = 0
reset
tran 10n 20u
let n = length(time) - 1
let out_v = v(out)[n]
let clamp_leak_na = i(vclampi)[n] * 1e9
echo "out_v = $&out_v"
echo "clamp_leak_na = $&clamp_leak_na"
.endc
.end
