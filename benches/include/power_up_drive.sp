* divtap power-up bench inputs: buffers on VDD, so that every input rises with the ramp

* Drive the code bits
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

* Run CLK at 50 MHz from the start
vclkunit clk_unit 0 pulse(0 1 5n 100p 100p 9.9n 20n)
bclk clk_src 0 v = v(vdd) * v(clk_unit)
rclk clk_src clk 200

* Hold RST_N low until {release} and EN low until {en_on}
vrstnunit rstn_unit 0 pwl(0 0 {release} 0 {release+100p} 1)
brstn rstn_src 0 v = v(vdd) * v(rstn_unit)
rrstn rstn_src rst_n 200
venunit en_unit 0 pwl(0 0 {en_on} 0 {en_on+100p} 1)
ben en_src 0 v = v(vdd) * v(en_unit)
ren en_src en 200
