* divtap bench sequencer inputs
* RST_N is pulsed low after time zero so that the sequencer leaves its unknown start.
* EN rises at {en_on} and falls at {en_off}; CLK runs at 50 MHz. All through 200 ohm with 100 ps edges.

vrstn rstn_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd})
rrstn rstn_src rst_n 200
ven en_src 0 pwl(0 0 {en_on} 0 {en_on+100p} {vdd} {en_off} {vdd} {en_off+100p} 0)
ren en_src en 200
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_src clk 200
