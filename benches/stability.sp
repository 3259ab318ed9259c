* divtap stability: loop gain of the buffer into 2 pF with its divider

.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp
.param code=0

* Chain from leaf cells, closed through the loop probe between FBO and FBI
.include $ROOT/benches/include/leaf_chain.sp
xchain vdd vdd vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp fbi fbo out leaf_chain
cload out 0 2p

.include $ROOT/benches/measure/loop_gain.sp
.end
