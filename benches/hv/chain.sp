* divtap_hv chain: wake, code steps and power-down with the sequencer in the run

.include $ROOT/netlist/divtap_hv.sp
.include $ROOT/netlist/divtap_hv_macro.sp
.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.param en_on=200n en_off=5.6u
.include $ROOT/benches/include/sequencer.sp
.param code_a=63 code_b=0 code_c=32 code_d=21 time_b=2.6u time_c=3.6u time_d=4.6u
.include $ROOT/benches/include/step.sp

xdut vdd vddh 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 en rst_n clk ready out divtap_hv_macro
cload out 0 2p

.include $ROOT/benches/measure/checkpoints.sp
.end
