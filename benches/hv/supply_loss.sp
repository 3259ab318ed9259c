* divtap_hv supply loss: VDD lost with EN high while VDDH stays up

.include $ROOT/netlist/divtap_hv.sp
.include $ROOT/netlist/divtap_hv_macro.sp
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/benches/include/code.sp
.param code=63 en_on=200n en_off=20u loss_start=3u loss_ramp=1u
.include $ROOT/benches/include/sequencer.sp

* Supplies behind their half ohm, VDD ramped to 0 once the macro is awake
vddsrc vdd_src 0 pwl(0 {vdd} {loss_start} {vdd} {loss_start+loss_ramp} 0)
rvdd vdd_src vdd 0.5
vddhsrc vddh_src 0 dc {vddh}
rvddh vddh_src vddh 0.5

xdut vdd vddh 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 en rst_n clk ready out divtap_hv_macro
cload out 0 2p

.include $ROOT/benches/hv/measure/supply_loss.sp
.end
