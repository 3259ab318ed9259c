* divtap power-up wake: VDD ramped from 0 V, RST_N released once it is up, OUT at code 63 when READY rises

.include $ROOT/netlist/divtap.sp
.include $ROOT/netlist/divtap_macro.sp
.include $ROOT/benches/include/references.sp
.param code=63 ramp=100n release=1.1u

* Ramp VDD from 0 V with no initial condition
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* Drive the code bits, EN and CLK from buffers on VDD, so that they rise with it
ecode0 code0_src 0 vdd 0 {floor(code/1)-2*floor(code/2)}
ecode1 code1_src 0 vdd 0 {floor(code/2)-2*floor(code/4)}
ecode2 code2_src 0 vdd 0 {floor(code/4)-2*floor(code/8)}
ecode3 code3_src 0 vdd 0 {floor(code/8)-2*floor(code/16)}
ecode4 code4_src 0 vdd 0 {floor(code/16)-2*floor(code/32)}
ecode5 code5_src 0 vdd 0 {floor(code/32)-2*floor(code/64)}
rcode0 code0_src code0 200
rcode1 code1_src code1 200
rcode2 code2_src code2 200
rcode3 code3_src code3 200
rcode4 code4_src code4 200
rcode5 code5_src code5 200
een en_src 0 vdd 0 1
ren en_src en 200
vclkunit clk_unit 0 pulse(0 1 5n 100p 100p 9.9n 20n)
bclk clk_src 0 v = v(vdd) * v(clk_unit)
rclk clk_src clk 200

* Hold RST_N low through the ramp and release it at {release}
vrstnunit rstn_unit 0 pwl(0 0 {release} 0 {release+100p} 1)
brstn rstn_src 0 v = v(vdd) * v(rstn_unit)
rrstn rstn_src rst_n 200

* The sequencer's bridges drive its outputs at the corner's VDD from time zero; reset holds them
* in power-down (clamp high, bias_en and ready low) through the ramp.
xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 en rst_n clk ready out divtap_macro
cload out 0 2p

.include $ROOT/benches/measure/power_up.sp
.end
