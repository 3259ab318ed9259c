* ripple: OUT carries a tenth of the VDD ripple and as much again in quadrature

* Ripple VDD by 5 mV from 1 us
vdd vdd 0 dc 1.2 sin(1.2 5m 1meg 1u)

* Sum 0.1 VDD and a 0.5 mV cosine that the ac analysis does not see
eout out quadrature vdd 0 0.1
vquadrature quadrature 0 sin(0 0.5m 1meg 1u 0 90)
rload out 0 1k

.include $ROOT/benches/measure/ripple.sp
.end
