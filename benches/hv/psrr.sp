* divtap_hv psrr: supply rejection from VDDH and from VDD to OUT

.include $ROOT/netlist/divtap_hv.sp
.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp
.param code=32

xdut vdd vddh 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap_hv
cload out 0 2p

* Probe the gate lines without loading them
epb pb 0 xdut.xcore.pb 0 1
epo po 0 xdut.xcore.po 0 1

.include $ROOT/benches/hv/measure/psrr.sp
.end
