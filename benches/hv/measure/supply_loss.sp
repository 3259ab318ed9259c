* divtap_hv supply loss measurement

* Take the loss schedule from the bench
.csparam loss_check={loss_start+loss_ramp+2u}
.csparam awake_check={loss_start-10n}
.csparam logic_half={vdd/2}

.control
save v(out) v(ready) v(vdd) i(vddhsrc)
let stop_time = loss_check + 0.1e-6
tran 1n $&stop_time 0 5n

* Refuse a run in which the macro never woke
* Start each checked result out of range, since a failed meas leaves its vector as it was.
let ready_awake = -1e9
let out_awake = -1e9
meas tran ready_awake find v(ready) at=$&awake_check
meas tran out_awake find v(out) at=$&awake_check
let lsb = (@vrefh[dc] - @vrefl[dc]) / 32
let target = 2 * @vrefl[dc] + 63 * lsb
if ready_awake < logic_half | abs(out_awake - target) > lsb
  echo "Error: supply loss: the macro is not awake at code 63 before VDD is lost"
  quit 1
end

* Read VDD, the VDDH current and OUT 2 us after VDD reached 0
let vdd_left = 1e9
let vddh_current = 1e9
let out_left = 1e9
let from_time = loss_check - 0.1e-6
meas tran vdd_left find v(vdd) at=$&loss_check
meas tran vddh_current avg i(vddhsrc) from=$&from_time to=$&loss_check
meas tran out_left find v(out) at=$&loss_check
if abs(vdd_left) > 1e8 | abs(vddh_current) > 1e8 | abs(out_left) > 1e8
  echo "Error: supply loss: no VDD, VDDH current or OUT value after the loss"
  quit 1
end
if vdd_left > 0.05
  echo "Error: supply loss: VDD is still at $&vdd_left V"
  quit 1
end
let loss_current_na = abs(vddh_current) * 1e9
let loss_out_mv = abs(out_left) * 1e3
echo "out_awake_v = $&out_awake"
echo "loss_current_na = $&loss_current_na"
echo "loss_out_mv = $&loss_out_mv"
.endc
