* divtap_hv amplifier code 0 to 63 step into 2 pF

.param code=0 step_codes=63 step_time=5u rtap=85k cfw=28u line_residual=0 pd_on=0 clamp_on=0
.include $ROOT/benches/hv/blocks/amp_fixture.sp
vprobe fbi fbo 0
.csparam step_time={step_time}
.csparam lsb={2 * (vrefh - vrefl) / 64}

.control
save v(out)
tran 1n 10u 0 2n

* Find the time to 0.5 LSB of the final level
let out_start = -1
let out_final = -1
meas tran out_start find v(out) at=4.99e-6
meas tran out_final find v(out) at=9.99e-6
let band = 0.5 * lsb
let deviation = abs(v(out) - out_final)
let t_settled = 0
meas tran t_settled when deviation=$&band cross=last
let settle_us = (t_settled - step_time) * 1e6

* Find the 20 to 80% slope
let level20 = out_start + 0.2 * (out_final - out_start)
let level80 = out_start + 0.8 * (out_final - out_start)
let t20 = 0
let t80 = 0
meas tran t20 when v(out)=$&level20 rise=1
meas tran t80 when v(out)=$&level80 rise=1
let slope_v_per_us = (level80 - level20) / (t80 - t20) / 1e6

* Refuse a run without a settled rising step
if out_start < 0 | out_final < out_start + 1 | t_settled <= step_time | t_settled > 8.99e-6 | t20 <= step_time
  echo "Error: settling: no settled rising step"
  quit 1
end
echo "settle_us = $&settle_us"
echo "slope_v_per_us = $&slope_v_per_us"
.endc
.end
