* divtap_hv settling: code 0 to 63 step into 2 pF

.include $ROOT/netlist/divtap_hv.sp
.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/benches/include/control.sp
.param code_a=0 code_b=63 code_c=63 code_d=63 time_b=1u time_c=10u time_d=11u
.include $ROOT/benches/include/step.sp

xdut vdd vddh 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap_hv
cload out 0 2p

.include $ROOT/benches/measure/settle.sp
.end
