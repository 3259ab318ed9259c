* divtap sequencer bench record

* Take the stop time from the stimulus
.csparam record_stop={stop_time}

.control
save v(clk) v(en) v(rst_n) v(xdut.bias_en) v(xdut.clamp) v(ready) v(out)
tran 0.1n $&record_stop 0 1n
set wr_vecnames
set wr_singlescale
wrdata seq_wave.txt v(clk) v(en) v(rst_n) v(xdut.bias_en) v(xdut.clamp) v(ready) v(out)
.endc
