* divtap power-up wake: VDD ramped from 0 V, RST_N released once it is up, OUT at code 63 when READY rises

.include $ROOT/netlist/divtap.sp
.include $ROOT/netlist/divtap_macro.sp
.include $ROOT/benches/include/references.sp
* EN rises with VDD from the start of the ramp, and RST_N is released 1 us after VDD is up
.param code=63 ramp=100n release=1.1u en_on=1n

* Ramp VDD from 0 V with no initial condition
vdd vdd 0 pwl(0 0 {ramp} {vdd})

.include $ROOT/benches/include/power_up_drive.sp

* The sequencer's bridges drive its outputs at the corner's VDD from time zero; reset holds them
* in power-down (clamp high, bias_en and ready low) through the ramp.
xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 en rst_n clk ready out divtap_macro
cload out 0 2p

.include $ROOT/benches/measure/power_up.sp
.end
