* divtap power-up wake measurement
* The wake starts at the later of RST_N's release and EN's rise, when the sequencer's gate opens.

* Take the code and the wake's start from the bench
.csparam wake_code={code}
.csparam start_time={max(release, en_on)}

* Take the logic threshold from the corner's VDD, which the ramp reaches long before the start
.csparam logic_half={vdd/2}

.control
save v(out) v(ready) v(rst_n) v(en)
let stop_time = start_time + 2.4e-6
tran 1n $&stop_time 0 2n
let lsb = (@vrefh[dc] - @vrefl[dc]) / 32
let half = logic_half

* Find the release of RST_N and the rise of EN, and start from the later
let t_release = 0
meas tran t_release when v(rst_n)=$&half rise=1
if t_release <= 0
  echo "Error: power_up: RST_N is not released"
  quit 1
end
let t_en = 0
meas tran t_en when v(en)=$&half rise=1
if t_en <= 0
  echo "Error: power_up: EN does not rise"
  quit 1
end
let t_start = t_release
if t_en > t_release
  let t_start = t_en
end

* Require READY low at the start, then take its first rise after it
let ready_started = 1e9
meas tran ready_started find v(ready) at=$&t_start
if ready_started >= half
  echo "Error: power_up: READY is already high when the wake starts"
  quit 1
end
let t_ready = 0
let out_ready = 1e9
meas tran t_ready when v(ready)=$&half rise=1 td=$&t_start
meas tran out_ready find v(out) when v(ready)=$&half rise=1 td=$&t_start
if t_ready <= t_start | out_ready > 1e8
  echo "Error: power_up: READY does not rise after the start"
  quit 1
end

let ready_us = (t_ready - t_start) * 1e6
let ready_error_lsb = abs(out_ready - 2 * @vrefl[dc] - wake_code * lsb) / lsb
echo "ready_us = $&ready_us"
echo "ready_error_lsb = $&ready_error_lsb"
.endc
