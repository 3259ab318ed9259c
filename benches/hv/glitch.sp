* divtap_hv glitch: code 31 to 32 and back, the major carry of the tree

.include $ROOT/netlist/divtap_hv.sp
.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/benches/include/control.sp
.param code_a=31 code_b=32 code_c=31 code_d=31 time_b=0.3u time_c=2.3u time_d=10u
.include $ROOT/benches/include/step.sp

xdut vdd vddh 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap_hv
cload out 0 2p

* Probe the decode's filtered supply VDDQH without loading it
evddq vddq 0 xdut.xdecode.vddqh 0 1

* Hold VDDQH from an ideal source in the second run
* Keep the source on an open resistor here; the measurement closes it to split the droop term from the loop's.
vhold vddq_hold 0 {vddh}
rhold vddq_hold xdut.xdecode.vddqh 1e12

.include $ROOT/benches/measure/glitch.sp
.end
