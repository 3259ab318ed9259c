* divtap_hv amplifier loop gain into 2 pF

.param code=0 step_codes=0 step_time=1 rtap=85k cfw=28u line_residual=0 pd_on=0 clamp_on=0
.include $ROOT/benches/hv/blocks/amp_fixture.sp

.include $ROOT/benches/measure/loop_gain.sp
.end
