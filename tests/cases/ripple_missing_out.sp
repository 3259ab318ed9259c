* ripple: the response is on node output, not out

* Ripple VDD by 5 mV from 1 us
vdd vdd 0 dc 1.2 sin(1.2 5m 1meg 1u)

* Pass a tenth of VDD to the output
eout output 0 vdd 0 0.1
rload output 0 1k

.include $ROOT/benches/measure/ripple.sp
.end
