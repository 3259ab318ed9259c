* divtap power-up wake measurement

* Take the code and the release from the bench
.csparam wake_code={code}
.csparam release_time={release}

* Take the logic threshold from the corner's VDD, which the ramp reaches long before the release
.csparam logic_half={vdd/2}

.control
save v(out) v(ready) v(rst_n)
let stop_time = release_time + 2.4e-6
tran 1n $&stop_time 0 2n
let lsb = (@vrefh[dc] - @vrefl[dc]) / 32
let half = logic_half

* Find the release of RST_N
let t_release = 0
meas tran t_release when v(rst_n)=$&half rise=1
if t_release <= 0
  echo "Error: power_up: RST_N is not released"
  quit 1
end

* Require READY low at the release, then take its first rise after it
let ready_released = 1e9
meas tran ready_released find v(ready) at=$&t_release
if ready_released >= half
  echo "Error: power_up: READY is already high when RST_N is released"
  quit 1
end
let t_ready = 0
let out_ready = 1e9
meas tran t_ready when v(ready)=$&half rise=1 td=$&t_release
meas tran out_ready find v(out) when v(ready)=$&half rise=1 td=$&t_release
if t_ready <= t_release | out_ready > 1e8
  echo "Error: power_up: READY does not rise after the release"
  quit 1
end

let ready_us = (t_ready - t_release) * 1e6
let ready_error_lsb = abs(out_ready - 2 * @vrefl[dc] - wake_code * lsb) / lsb
echo "ready_us = $&ready_us"
echo "ready_error_lsb = $&ready_error_lsb"
.endc
