* divtap chain: wake, code steps and power-down with the sequencer in the run
* The macro wakes at code 63, steps to codes 0, 32 and 21, and powers down at 5.6 us.
* Each check point is the end of a code's interval; the power-down check expects OUT at 0 V.
* Reports the worst error in LSB over the check points, the EN to READY time and the IBIAS pin current.

.include $ROOT/netlist/divtap.sp
.include $ROOT/netlist/divtap_macro.sp
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.param en_on=200n en_off=5.6u
.include $ROOT/benches/include/sequencer.sp
.param code_a=63 code_b=0 code_c=32 code_d=21 time_b=2.6u time_c=3.6u time_d=4.6u
.include $ROOT/benches/include/step.sp

xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 en rst_n clk ready out divtap_macro
cload out 0 2p

.control
save v(out) v(ready) v(en) i(vibias)
tran 1n 6.2u 0 2n
let lsb = (@vrefh[dc] - @vrefl[dc]) / 32
let base = 2 * @vrefl[dc]

* Check each code at the end of its interval
meas tran out63 find v(out) at=2.59u
meas tran out0 find v(out) at=3.59u
meas tran out32 find v(out) at=4.59u
meas tran out21 find v(out) at=5.59u
meas tran out_off find v(out) at=6.2u
let error_code63_lsb = abs(out63 - base - 63 * lsb) / lsb
let error_code0_lsb = abs(out0 - base) / lsb
let error_code32_lsb = abs(out32 - base - 32 * lsb) / lsb
let error_code21_lsb = abs(out21 - base - 21 * lsb) / lsb
let error_pd_lsb = abs(out_off) / lsb
let errors = vector(5)
let errors[0] = error_code63_lsb
let errors[1] = error_code0_lsb
let errors[2] = error_code32_lsb
let errors[3] = error_code21_lsb
let errors[4] = error_pd_lsb
let error_lsb = vecmax(errors)

* Wake and bias
let half = @vdd[dc] / 2
meas tran t_en when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
let ready_us = (t_ready - t_en) * 1e6
meas tran pin_current avg i(vibias) from=2u to=2.5u
let ibias_pin_ua = pin_current * 1e6

echo "error_lsb = $&error_lsb"
echo "error_code63_lsb = $&error_code63_lsb"
echo "error_code0_lsb = $&error_code0_lsb"
echo "error_code32_lsb = $&error_code32_lsb"
echo "error_code21_lsb = $&error_code21_lsb"
echo "error_pd_lsb = $&error_pd_lsb"
echo "ready_us = $&ready_us"
echo "ibias_pin_ua = $&ibias_pin_ua"
.endc
.end
