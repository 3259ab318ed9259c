* divtap_hv supply: active and power-down current from a transient, by group

.include $ROOT/benches/hv/include/references.sp
.param code=63
.include $ROOT/benches/include/code.sp

* Supplies of each group
* VDD feeds only lv inverters: the decode's code-bit pairs and the core's control and PU inverters.
* The decode's VDDH pin feeds the hv shifters and drivers; the core's VDDH pin the rest.
vddlv vddlv 0 {vdd}
vddhshift vddhshift 0 {vddh}
vddhcore vddhcore 0 {vddh}

* Power down at 3 us through 200 ohm
vbiasen biasen_src 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
rbiasen biasen_src bias_en 200
vclamp clamp_src 0 pwl(0 0 3u 0 3.0001u {vdd})
rclamp clamp_src clamp 200

.include $ROOT/benches/hv/include/leaf_chain.sp
xchain vddlv vddhcore vddlv vddhshift vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp fb fb out hv_leaf_chain
cload out 0 2p

.include $ROOT/benches/hv/measure/supply.sp
.end
