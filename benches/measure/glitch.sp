* divtap glitch measurement

* Take the time of the first code change
.csparam change_time={time_b}

.control
save v(out) v(code5) v(vddq)
tran 0.1n 5u 0 0.5n

* Find the droop of the decode supply over the microsecond after the change
let before_time = change_time - 10e-9
let after_time = change_time + 1e-6
* Start each checked result at 1e9, since a failed meas leaves its vector as it was.
let vddq_before = 1e9
let vddq_low = 1e9
meas tran vddq_before find v(vddq) at=$&before_time
meas tran vddq_low min v(vddq) from=$&change_time to=$&after_time
if vddq_before > 1e8 | vddq_low > 1e8
  echo "Error: glitch: no decode supply to measure"
  quit 1
end
let vddq_droop_mv = (vddq_before - vddq_low) * 1e3
echo "vddq_droop_mv = $&vddq_droop_mv"

* Write the output and the MSB drive for the area script
linearize v(out) v(code5)
wrdata glitch.txt v(out) v(code5)
.endc
