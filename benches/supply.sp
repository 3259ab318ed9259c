* divtap supply: active and power-down current from a transient

.include $ROOT/benches/include/references.sp
.param code=63
.include $ROOT/benches/include/code.sp

* Supplies of each cell
vddcore vddcore 0 {vdd}
vdddec vdddec 0 {vdd}

* Power down at 3 us through 200 ohm
vbiasen biasen_src 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
rbiasen biasen_src bias_en 200
vclamp clamp_src 0 pwl(0 0 3u 0 3.0001u {vdd})
rclamp clamp_src clamp 200

.include $ROOT/benches/include/leaf_chain.sp
xchain vddcore vdddec vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp fb fb out leaf_chain
cload out 0 2p

.include $ROOT/benches/measure/supply.sp
.end
