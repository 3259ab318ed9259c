* divtap string tap measurement

.control
op

* Read the references that the corner sets
let span = @vrefh[dc] - @vrefl[dc]
if span <= 0
  echo "Error: string_taps: VREFH is not above VREFL"
  quit 1
end

* Start every tap at 1e9, so that a tap without a node stands out
* The error is taken at OUT, twice the tap, in LSB of (VREFH - VREFL) / 32.
let errors = vector(64) * 0 + 1e9
let k = 0
while k < 64
  let errors[k] = (v(t$&k) - @vrefl[dc] - k * span / 64) * 2 / (span / 32)
  let k = k + 1
end
if vecmax(abs(errors)) > 1e8
  echo "Error: string_taps: a tap has no node"
  quit 1
end

* Find the worst tap
let tap_error_lsb = 0
let tap_error_worst_code = 0
let k = 0
while k < 64
  if abs(errors[k]) > tap_error_lsb
    let tap_error_lsb = abs(errors[k])
    let tap_error_worst_code = k
  end
  let k = k + 1
end
echo "tap_error_lsb = $&tap_error_lsb"
echo "tap_error_worst_code = $&tap_error_worst_code"

* Report the string's current and its resistance from VREFH to T0
let string_current_ua = 0
let string_current_ua = -i(vrefh) * 1e6
if string_current_ua <= 0
  echo "Error: string_taps: no current from VREFH"
  quit 1
end
let string_resistance_kohm = (v(vrefh) - v(t0)) / string_current_ua * 1e3
echo "string_current_ua = $&string_current_ua"
echo "string_resistance_kohm = $&string_resistance_kohm"
.endc
