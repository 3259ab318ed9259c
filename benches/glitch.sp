* divtap glitch: code 31 to 32 and back, the major carry of the tree

.include $ROOT/netlist/divtap.sp
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/control.sp
.param code_a=31 code_b=32 code_c=31 code_d=31 time_b=0.3u time_c=2.3u time_d=10u
.include $ROOT/benches/include/step.sp

xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap
cload out 0 2p

* Probe VDDQ without loading it
evddq vddq 0 xdut.xdecode.vddq 0 1

* Hold VDDQ from an ideal source in the second run
* Keep the source on an open resistor here; the measurement closes it to split the droop term from the loop's.
vhold vddq_hold 0 {vdd}
rhold vddq_hold xdut.xdecode.vddq 1e12

.include $ROOT/benches/measure/glitch.sp
.end
