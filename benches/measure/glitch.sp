* divtap glitch measurement

* Take the times of the code changes
.csparam change_time={time_b}
.csparam stop_time={time_c + 1.6u}

.control
save v(out) v(code5) v(vddq) v(vdd)
tran 0.1n $&stop_time 0 0.5n

* Find the droop of the decode supply over the microsecond after the change
let before_time = change_time - 10e-9
let after_time = change_time + 1e-6
* Start each checked result at 1e9, since a failed meas leaves its vector as it was.
let vddq_before = 1e9
let vddq_low = 1e9
let vdd_before = 1e9
meas tran vddq_before find v(vddq) at=$&before_time
meas tran vddq_low min v(vddq) from=$&change_time to=$&after_time
meas tran vdd_before find v(vdd) at=$&before_time
if vddq_before > 1e8 | vddq_low > 1e8 | vdd_before > 1e8
  echo "Error: glitch: no decode supply to measure"
  quit 1
end

* Refuse a VDDQ far from VDD, which means the probe found no decode net
if vddq_before < 0.9 * vdd_before
  echo "Error: glitch: VDDQ sits at $&vddq_before V against VDD at $&vdd_before V"
  quit 1
end
let vddq_droop_mv = (vddq_before - vddq_low) * 1e3
echo "vddq_droop_mv = $&vddq_droop_mv"

* Keep the hold level as a variable, since linearize starts a new plot
set hold_level = "$&vddq_before"

* Write the output and the MSB drive for the area script
linearize v(out) v(code5)
wrdata glitch.txt v(out) v(code5)

* Rerun with VDDQ held at its level before the change
alter vhold dc = $hold_level
alter rhold = 1e-3
tran 0.1n $&stop_time 0 0.5n
let after_time = change_time + 1e-6

* Check that the hold took
let held_low = 1e9
let held_high = -1e9
meas tran held_low min v(vddq) from=$&change_time to=$&after_time
meas tran held_high max v(vddq) from=$&change_time to=$&after_time
if held_low > 1e8 | held_high < -1e8
  echo "Error: glitch: no decode supply to measure in the held run"
  quit 1
end
let held_swing_mv = (held_high - held_low) * 1e3
if held_swing_mv > 0.5
  echo "Error: glitch: VDDQ moves by $&held_swing_mv mV with its source held"
  quit 1
end
echo "vddq_held_swing_mv = $&held_swing_mv"

linearize v(out) v(code5)
wrdata glitch_held.txt v(out) v(code5)
.endc
