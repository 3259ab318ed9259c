* settling: first-order step falling by 0.6 V

* Set the step time and a 9.375 mV LSB
.param time_b=1u
vrefh vrefh 0 0.45
vrefl vrefl 0 0.15

* Step through 1 kohm into 60 pF
vstep drive 0 pwl(0 0.9 1u 0.9 1.0001u 0.3)
rout drive out 1k
cout out 0 60p

.include $ROOT/benches/measure/settle.sp
.end
