* settling: OUT stays at 0.6 V

* Set the step time and a 9.375 mV LSB
.param time_b=1u
vrefh vrefh 0 0.45
vrefl vrefl 0 0.15

* Hold OUT at 0.6 V
vout out 0 0.6

.include $ROOT/benches/measure/settle.sp
.end
