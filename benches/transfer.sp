* divtap transfer: absolute error over all 64 codes

.include $ROOT/netlist/divtap.sp
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp
.param code=0

* Converge each operating point tightly
* At the project's reltol of 1e-4 Newton stopped 0.6 mV short at OUT at one code, a false 0.07 LSB step.
.option reltol=1e-6

xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap
cload out 0 2p

.include $ROOT/benches/measure/transfer.sp
.end
