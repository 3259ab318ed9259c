* divtap bench sequencer inputs

* Pulse RST_N after time zero, so the sequencer leaves its unknown start
vrstn rstn_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd})
rrstn rstn_src rst_n 200

* Drive EN from en_on to en_off and CLK at 50 MHz
ven en_src 0 pwl(0 0 {en_on} 0 {en_on+100p} {vdd} {en_off} {vdd} {en_off+100p} 0)
ren en_src en 200
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_src clk 200
