* divtap_hv amplifier 1 LSB steps into 2 pF

.param code=31 step_codes=1 step_time=5u rtap=85k cfw=28u line_residual=0 pd_on=0 clamp_on=0
.include $ROOT/benches/hv/blocks/amp_fixture.sp
vprobe fbi fbo 0
.csparam step_time={step_time}

.control
save v(out)

* Rising steps from the lower code, falling ones from the upper
foreach dir 1 -1
  foreach k 0 31 39 62
    alterparam step_codes = $dir
    if $dir > 0
      alterparam code = $k
    else
      alterparam code = $k + 1
    end
    reset
    tran 1n 9u 0 2n

    * Overshoot past the new level, in percent of the step
    let out_start = -1
    let out_final = -1
    let out_peak = -1
    meas tran out_start find v(out) at=4.99e-6
    meas tran out_final find v(out) at=8.99e-6
    if $dir > 0
      meas tran out_peak max v(out) from=$&step_time to=8.99e-6
    else
      meas tran out_peak min v(out) from=$&step_time to=8.99e-6
    end
    let step_v = out_final - out_start
    if out_start < 0 | out_final < 0 | out_peak < 0 | abs(step_v) < 0.01
      echo "Error: small step: OUT did not step at code $k"
      quit 1
    end
    let overshoot_pct = 100 * (out_peak - out_final) / step_v

    * Time to 0.1 of the step
    let deviation = abs(v(out) - out_final)
    let band = 0.1 * abs(step_v)
    let t_settled = 0
    meas tran t_settled when deviation=$&band cross=last
    let settle_ns = (t_settled - step_time) * 1e9
    if $dir > 0
      echo "overshoot_up_from_code{$k}_pct = $&overshoot_pct"
    else
      echo "overshoot_down_to_code{$k}_pct = $&overshoot_pct"
    end
    echo "overshoot_pct = $&overshoot_pct"
    echo "settle_tenth_ns = $&settle_ns"
  end
end
.endc
.end
