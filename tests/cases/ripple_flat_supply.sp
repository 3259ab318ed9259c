* ripple: VDD carries no ripple

* Hold VDD at 1.2 V
vdd vdd 0 dc 1.2

* Pass a tenth of VDD to the output
eout out 0 vdd 0 0.1
rload out 0 1k

.include $ROOT/benches/measure/ripple.sp
.end
