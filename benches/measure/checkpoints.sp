* divtap chain check points

* Take the code schedule and the power-down time from the bench
.csparam code_first={code_a}
.csparam code_second={code_b}
.csparam code_third={code_c}
.csparam code_fourth={code_d}
.csparam time_second={time_b}
.csparam time_third={time_c}
.csparam time_fourth={time_d}
.csparam time_off={en_off}

* Take the logic threshold from the deck's VDD, whichever source feeds it
.csparam logic_half={vdd/2}

.control
save v(out) v(ready) v(en) i(vibias)
let stop_time = time_off + 0.6e-6
tran 1n $&stop_time 0 2n
let lsb = (@vrefh[dc] - @vrefl[dc]) / 32
let base = 2 * @vrefl[dc]

* Check each code 10 ns before the next change
let check_times = vector(5)
let check_times[0] = time_second - 10e-9
let check_times[1] = time_third - 10e-9
let check_times[2] = time_fourth - 10e-9
let check_times[3] = time_off - 10e-9
let check_times[4] = stop_time - 10e-9
let codes = vector(4)
let codes[0] = code_first
let codes[1] = code_second
let codes[2] = code_third
let codes[3] = code_fourth
let errors = vector(5)
let index = 0
while index < 5
  let at_time = check_times[index]
  let level = 1e9
  meas tran level find v(out) at=$&at_time
  if level > 1e8
    echo "Error: chain: no OUT value at a check point"
    quit 1
  end
  if index < 4
    let errors[index] = abs(level - base - codes[index] * lsb) / lsb
  else
    let errors[index] = abs(level) / lsb
  end
  let index = index + 1
end
let error_lsb = vecmax(errors)
let error_first_lsb = errors[0]
let error_second_lsb = errors[1]
let error_third_lsb = errors[2]
let error_fourth_lsb = errors[3]
let error_pd_lsb = errors[4]

* Time EN to READY
let half = logic_half
let t_en = 0
let t_ready = 0
meas tran t_en when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
if t_en <= 0 | t_ready <= t_en
  echo "Error: chain: EN or READY does not rise"
  quit 1
end
let ready_us = (t_ready - t_en) * 1e6

* Average the IBIAS pin current over the last 0.5 us before the first code change
let from_time = time_second - 0.5e-6
let pin_current = 0
meas tran pin_current avg i(vibias) from=$&from_time to=$&time_second
let ibias_pin_ua = pin_current * 1e6

echo "error_lsb = $&error_lsb"
echo "error_first_lsb = $&error_first_lsb"
echo "error_second_lsb = $&error_second_lsb"
echo "error_third_lsb = $&error_third_lsb"
echo "error_fourth_lsb = $&error_fourth_lsb"
echo "error_pd_lsb = $&error_pd_lsb"
echo "ready_us = $&ready_us"
echo "ibias_pin_ua = $&ibias_pin_ua"
.endc
