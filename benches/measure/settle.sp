* divtap settling measurement

* Take the step time of the code steps
.csparam step_time={time_b}

.control
save v(out)
let start_time = step_time - 10e-9
let stop_time = step_time + 3e-6
tran 1n $&stop_time 0 2n

* Keep the step for the datasheet plot
set wr_singlescale
wrdata settle_waveform.txt v(out)

* Find the settling time
let lsb = (@vrefh[dc] - @vrefl[dc]) / 32
meas tran out_start find v(out) at=$&start_time
meas tran out_final find v(out) at=$&stop_time
let band = 0.5 * lsb
let deviation = abs(v(out) - out_final)
* Start each checked result at 0, since a failed meas leaves its vector as it was.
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

* Refuse a run without a settled step
* Require OUT to stay in the band over the last microsecond, since its value at the end stands
* for the final value.
if t_settled <= step_time | t_settled > stop_time - 1e-6
  echo "Error: settling: OUT has no step, or is not within 0.5 LSB over the last microsecond"
  quit 1
end

* Refuse a step that does not rise
if t20 <= step_time
  echo "Error: settling: OUT does not rise through 20 and 80% of its step"
  quit 1
end

echo "settle_us = $&settle_us"
echo "slope_v_per_us = $&slope_v_per_us"
.endc
