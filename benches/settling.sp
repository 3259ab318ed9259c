* divtap settling: code 0 to 63 step into 2 pF
* The code bits switch together at 1 us. The output is settled once it stays within
* 0.5 LSB of its value 3 us after the step. Reports the settling time and the 20 to 80% slope.

.include $ROOT/netlist/divtap.sp
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/control.sp
.param code_a=0 code_b=63 code_c=63 code_d=63 time_b=1u time_c=10u time_d=11u
.include $ROOT/benches/include/step.sp

xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap
cload out 0 2p

.control
save v(out)
tran 1n 4u 0 2n
let lsb = (@vrefh[dc] - @vrefl[dc]) / 32
meas tran out_start find v(out) at=0.99u
meas tran out_final find v(out) at=4u
let band = 0.5 * lsb
let deviation = abs(v(out) - out_final)
meas tran t_settled when deviation=$&band cross=last
let settle_us = (t_settled - 1e-6) * 1e6

* Slope between 20 and 80% of the step
let level20 = out_start + 0.2 * (out_final - out_start)
let level80 = out_start + 0.8 * (out_final - out_start)
meas tran t20 when v(out)=$&level20 rise=1
meas tran t80 when v(out)=$&level80 rise=1
let slope_v_per_us = (level80 - level20) / (t80 - t20) / 1e6
echo "settle_us = $&settle_us"
echo "slope_v_per_us = $&slope_v_per_us"
.endc
.end
