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

* Bias and amplifier from their schematics, held in power-down, to split the core's leakage by source group
.include $ROOT/netlist/divtap_bias.sp
.include $ROOT/netlist/divtap_amp.sp
vddgroup vddgroup 0 {vdd}
vpdin pdin 0 {vrefl}
vpdout pdout 0 0
rpdpin pdpin 0 1meg
xpdbias pdpin pdpb pdpo 0 vddgroup vddgroup vddgroup 0 divtap_bias
xpdamp pdin pdin pdout pdpb pdpo vddgroup vddgroup 0 divtap_amp

.include $ROOT/benches/measure/supply.sp

* Split the power-down current of the bias and amplifier by source group
.control
op
let output_off = abs(@n.xpdamp.xsw7.nsg13_lv_pmos[ids])
let tail_off = abs(@n.xpdamp.xswt.nsg13_lv_pmos[ids])
let cascode_off = abs(@n.xpdamp.xbcn.nsg13_lv_pmos[ids])
let group_off = abs(i(vddgroup))
if group_off < output_off + tail_off + cascode_off
  echo "Error: supply: the source groups draw more than their supply"
  quit 1
end
let pd_output_source_na = output_off * 1e9
let pd_tail_na = tail_off * 1e9
let pd_cascode_bias_na = cascode_off * 1e9
let pd_bias_amp_na = group_off * 1e9
let pd_lines_logic_na = pd_bias_amp_na - pd_output_source_na - pd_tail_na - pd_cascode_bias_na
echo "pd_output_source_na = $&pd_output_source_na"
echo "pd_tail_na = $&pd_tail_na"
echo "pd_cascode_bias_na = $&pd_cascode_bias_na"
echo "pd_lines_logic_na = $&pd_lines_logic_na"
echo "pd_bias_amp_na = $&pd_bias_amp_na"
.endc
.end
