* divtap_hv ripple: 5 mV, 1 MHz on VDDH in a transient, against the ac PSRR at 1 MHz

.include $ROOT/netlist/divtap_hv.sp
.include $ROOT/benches/hv/include/references.sp
.param code=32
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp

* Supplies behind their half ohm, with the ripple on VDDH's source
vddsrc vdd_src 0 dc {vdd}
rvdd vdd_src vdd 0.5
vddhsrc vddh_src 0 dc {vddh} sin({vddh} 5m 1meg 1u)
rvddh vddh_src vddh 0.5

xdut vdd vddh 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap_hv
cload out 0 2p

.include $ROOT/benches/hv/measure/ripple.sp
.end
