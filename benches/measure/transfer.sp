* divtap transfer measurement

.control
let lsb = (@vrefh[dc] - @vrefl[dc]) / 32

* Start every code at 1e9, so that a code without an operating point stands out
let errors = vector(64) * 0 + 1e9
let k = 0
while k < 64
  alterparam code = $&k
  reset
  op
  let errors[k] = (v(out) - 2 * @vrefl[dc] - k * lsb) / lsb
  let k = k + 1
end
if vecmax(abs(errors)) > 1e8
  echo "Error: transfer: a code has no output value"
  quit 1
end

* Keep the error of each code for the datasheet plot
print errors > transfer_errors.txt

* Report the worst code and the ends
let abs_error_lsb = vecmax(abs(errors))
let err_code0_lsb = errors[0]
let err_code63_lsb = errors[63]
let steps = errors[1,63] - errors[0,62]
let dnl_max_lsb = vecmax(abs(steps))
echo "abs_error_lsb = $&abs_error_lsb"
echo "err_code0_lsb = $&err_code0_lsb"
echo "err_code63_lsb = $&err_code63_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
.endc
