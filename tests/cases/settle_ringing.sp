* settling: first-order step with a 20 mV, 1 MHz ripple that never dies

* Set the step time and a 9.375 mV LSB
.param time_b=1u
vrefh vrefh 0 0.45
vrefl vrefl 0 0.15

* Step through 1 kohm into 60 pF
vstep drive 0 pwl(0 0.3 1u 0.3 1.0001u 0.9)
rout drive settled 1k
cout settled 0 60p

* Add a ripple that never dies
vripple out settled sin(0 20m 1meg 1u)

.include $ROOT/benches/measure/settle.sp
.end
