* divtap_hv amplifier input offset at mid-code

.param code=32 step_codes=0 step_time=1 rtap=85k cfw=28u line_residual=0 pd_on=0 clamp_on=0
.include $ROOT/benches/hv/blocks/amp_fixture.sp
vprobe fbi fbo 0

.control
save v(out) v(sel)

* Settle in a transient, since a failed op would pass silently
tran 10n 20u
let n = length(time) - 1
let vos_mv = (v(out)[n] / 2 - v(sel)[n]) * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
