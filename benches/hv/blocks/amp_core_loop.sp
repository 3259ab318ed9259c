* divtap_hv core loop gain with its own bias, stand-in tap

.include $ROOT/netlist/divtap_hv_core.sp
.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/benches/include/control.sp
.param code=0 rtap=85k

* Tap as an ideal source behind the string and tree
vtap tap 0 {vrefl + code * (vrefh - vrefl) / 64}
rtap tap sel {rtap}

xcore sel fbi fbo out ibias bias_en clamp pu clhb vdd vddh 0 divtap_hv_core
cload out 0 2p

.include $ROOT/benches/measure/loop_gain.sp
.end
