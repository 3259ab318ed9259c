* divtap stability: loop gain of the buffer into 2 pF with its divider
* The chain is built from its leaf cells so that the loop can be opened between the core's FBO and FBI pins.
* A 1 GH choke closes the loop at DC, and 1 F injects the test signal at FBI.
* Reports pm_deg at codes 0 and 63, with the crossover and the open-loop gain (twice the loop gain).

.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp
.param code=0

* Chain from leaf cells
.include $ROOT/benches/include/leaf_chain.sp
xchain vdd vdd vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp fbi fbo out leaf_chain
cload out 0 2p

* Loop opening
lbreak fbo fbi 1e9
cinject fbi inject 1
vinject inject 0 0 ac 1

.include $ROOT/benches/measure/loop_gain.sp
.end
