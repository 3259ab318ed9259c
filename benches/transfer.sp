* divtap transfer: absolute error over all 64 codes
* Each code is an operating point of the whole analog chain with the buffer enabled.
* The ideal output is 2 VREFL + k (VREFH - VREFL) / 32 from the bench's own reference values.

.include $ROOT/netlist/divtap.sp
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp
.param code=0

xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap
cload out 0 2p

.control
let lsb = (@vrefh[dc] - @vrefl[dc]) / 32
let errors = vector(64)
let k = 0
while k < 64
  alterparam code = $&k
  reset
  op
  let errors[k] = (v(out) - 2 * @vrefl[dc] - k * lsb) / lsb
  let k = k + 1
end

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
.end
