* divtap glitch: code 31 to 32 and back, the major carry of the tree

.include $ROOT/netlist/divtap.sp
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/control.sp
.param code_a=31 code_b=32 code_c=31 code_d=31 time_b=1u time_c=3u time_d=10u
.include $ROOT/benches/include/step.sp

xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap
cload out 0 2p

* Probe VDDQ without loading it
evddq vddq 0 xdut.xdecode.vddq 0 1

.include $ROOT/benches/measure/glitch.sp
.end
