* divtap_hv offset: buffer input offset at mid-code

.include $ROOT/netlist/divtap_hv.sp
.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.param code=32
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp

xdut vdd vddh 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap_hv
cload out 0 2p

.include $ROOT/benches/measure/offset.sp
.end
