* divtap psrr with ripple on the decode's supply alone

.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp
.include $ROOT/benches/include/leaf_chain.sp
.param code=32

* Quiet supply of the core
vquiet quiet 0 {vdd}

xdut quiet vdd vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp fb fb out leaf_chain
cload out 0 2p

* Probe PB without loading it
epb pb 0 xdut.xcore.pb 0 1
epo po 0 xdut.xcore.po 0 1

.include $ROOT/benches/measure/psrr.sp
.end
