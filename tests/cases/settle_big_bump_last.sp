* settling: first-order step, then bumps of 10 mV and 20 mV

* Set the step time and a 9.375 mV LSB
.param time_b=1u
vrefh vrefh 0 0.45
vrefl vrefl 0 0.15

* Step through 1 kohm into 60 pF
vstep drive 0 pwl(0 0.3 1u 0.3 1.0001u 0.9)
rout drive settled 1k
cout settled 0 60p

* Add a triangle 200 ns wide at 2.1 us and at 2.7 us
vbump out settled pwl(0 0 2u 0 2.1u 10m 2.2u 0 2.6u 0 2.7u 20m 2.8u 0)

.include $ROOT/benches/measure/settle.sp
.end
