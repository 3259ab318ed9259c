* glitch measurement: VDDQ dips 30 mV after the change, then is held

.param vdd=1.2 time_b=1u time_c=3u
vdd vdd 0 1.2
vout out 0 pwl(0 0.59 1u 0.59 1.1u 0.6)
vcode5 code5 0 pwl(0 0 1u 0 1.0001u 1.2 3u 1.2 3.0001u 0)

* Dip VDDQ through 1 kohm after the change
vdip dip 0 pwl(0 1.2 1u 1.2 1.05u 1.17 1.5u 1.2)
rdip dip vddq 1k

* Hold VDDQ in the second run
vhold vddq_hold 0 {vdd}
rhold vddq_hold vddq 1e12

.include $ROOT/benches/measure/glitch.sp
.end
