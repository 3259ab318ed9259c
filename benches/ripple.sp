* divtap ripple: 5 mV, 1 MHz on VDD in a transient, against the ac PSRR at 1 MHz

.include $ROOT/netlist/divtap.sp
.include $ROOT/benches/include/references.sp
.param code=32
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp

vdd vdd 0 dc {vdd} sin({vdd} 5m 1meg 1u)

xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap
cload out 0 2p

.include $ROOT/benches/measure/ripple.sp
.end
