* ripple: the supply source is vsupply, so the ac analysis has no input

* Ripple VDD by 5 mV from 1 us
vsupply vdd 0 dc 1.2 sin(1.2 5m 1meg 1u)

* Pass a tenth of VDD to the output
eout out 0 vdd 0 0.1
rload out 0 1k

.include $ROOT/benches/measure/ripple.sp
.end
