* divtap psrr with 5 pF on the IBIAS pin

.include $ROOT/netlist/divtap.sp
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp
.param code=32

xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap
cload out 0 2p

* Add pin routing
cbroute4 ibias 0 4p

* Probe PB without loading it
epb pb 0 xdut.xcore.pb 0 1
epo po 0 xdut.xcore.po 0 1

.include $ROOT/benches/measure/psrr.sp
.end
