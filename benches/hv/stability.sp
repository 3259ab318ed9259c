* divtap_hv stability: loop gain of the buffer into 2 pF with its divider, and the pair's headroom at code 0

.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp
.param code=0

* Chain from leaf cells, closed through the loop probe between FBO and FBI
.include $ROOT/benches/hv/include/leaf_chain.sp
xchain vdd vddh vdd vddh vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp fbi fbo out hv_leaf_chain
cload out 0 2p

* Probe the pair's nodes and the die temperature
etail tail 0 xchain.xcore.xamp.tail 0 1
ed1 d1 0 xchain.xcore.xamp.d1 0 1
ex x 0 xchain.xcore.xamp.x 0 1
btemp die_temp 0 v = temper

.include $ROOT/benches/hv/measure/headroom.sp
.include $ROOT/benches/measure/loop_gain.sp
.end
