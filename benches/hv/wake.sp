* divtap_hv wake: EN to READY with the sequencer in the run, OUT at code 63 when READY rises

.include $ROOT/netlist/divtap_hv.sp
.include $ROOT/netlist/divtap_hv_macro.sp
.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/benches/include/code.sp
.param code=63 en_on=200n en_off=10u
.include $ROOT/benches/include/sequencer.sp

xdut vdd vddh 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 en rst_n clk ready out divtap_hv_macro
cload out 0 2p

* Probe the gate lines without loading them
epb pb 0 xdut.xanalog.xcore.pb 0 1
epo po 0 xdut.xanalog.xcore.po 0 1

.include $ROOT/benches/measure/wake.sp
.end
