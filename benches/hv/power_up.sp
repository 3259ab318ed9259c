* divtap_hv power-up wake: VDD and VDDH ramped from 0 V together, EN raised once both are in range,
* OUT at code 63 when READY rises

.include $ROOT/netlist/divtap_hv.sp
.include $ROOT/netlist/divtap_hv_macro.sp
.include $ROOT/benches/hv/include/references.sp
* RST_N is released 0.4 us and EN raised 0.9 us after both supplies are up, at code 63
.param code=63 ramp=100n release=0.5u en_on=1u

* Ramp both supplies from 0 V with no initial condition
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddh vddh 0 pwl(0 0 {ramp} {vddh})

.include $ROOT/benches/include/power_up_drive.sp

xdut vdd vddh 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 en rst_n clk ready out divtap_hv_macro
cload out 0 2p

.include $ROOT/benches/measure/power_up.sp
.end
