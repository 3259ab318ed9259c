divtap_hv glitch probe: tree and decode nodes at the major carry

.include $ROOT/netlist/divtap_hv.sp
.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/benches/include/control.sp
.param code_a=31 code_b=32 code_c=31 code_d=31 time_b=0.3u time_c=1.3u time_d=10u
.include $ROOT/benches/include/step.sp

xdut vdd vddh 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap_hv
cload out 0 2p

* Hold VDDQH from an ideal source, so that its current is the charge the decode draws
vhold vddq_hold 0 {vddh}
rhold vddq_hold xdut.xdecode.vddqh 1e-3

.control
set num_threads=1
save out xdut.sel vhold#branch xdut.b0 xdut.bn0 xdut.b4 xdut.bn4 xdut.b5 xdut.bn5
+ xdut.xtree.level5_0 xdut.xtree.level5_1 xdut.xcore.xamp.tail
tran 0.05n 2.3u 0 0.2n

* Take the charge drawn from VDDQH over the 50 ns after each change
let charge_up = 1e9
let charge_down = 1e9
meas tran charge_up integ vhold#branch from=0.29u to=0.35u
meas tran charge_down integ vhold#branch from=1.29u to=1.35u

* Take SEL's peak over the 30 ns after each change against the higher of its two levels
let sel_high = 1e9
let sel_peak_up = 1e9
let sel_peak_down = 1e9
meas tran sel_high find v(xdut.sel) at=1.29u
meas tran sel_peak_up max v(xdut.sel) from=0.3u to=0.33u
meas tran sel_peak_down max v(xdut.sel) from=1.3u to=1.33u
if charge_up > 1e8 | charge_down > 1e8 | sel_high > 1e8 | sel_peak_up > 1e8 | sel_peak_down > 1e8
  echo "Error: glitch_probe: a measure failed"
  quit 1
end
let charge_up_pc = -charge_up * 1e12
let charge_down_pc = -charge_down * 1e12
let sel_over_up_mv = (sel_peak_up - sel_high) * 1e3
let sel_over_down_mv = (sel_peak_down - sel_high) * 1e3
echo "vddqh_charge_up_pc = $&charge_up_pc"
echo "vddqh_charge_down_pc = $&charge_down_pc"
echo "sel_over_up_mv = $&sel_over_up_mv"
echo "sel_over_down_mv = $&sel_over_down_mv"

* Write the waveforms for a plot
wrdata probe.txt out xdut.sel xdut.b0 xdut.bn0 xdut.b4 xdut.bn4 xdut.b5 xdut.bn5
+ xdut.xtree.level5_0 xdut.xtree.level5_1 xdut.xcore.xamp.tail vhold#branch
.endc

.end
