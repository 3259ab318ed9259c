* divtap offset: buffer input offset at mid-code
* One operating point a mismatch sample. The offset is OUT/2 less the selected tap,
* so it holds the pair, the mirror, the second stage and the divider ratio.

.include $ROOT/netlist/divtap.sp
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.param code=32
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp

xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap
cload out 0 2p

.include $ROOT/benches/measure/offset.sp
.end
