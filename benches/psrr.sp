* divtap psrr: supply rejection from VDD to OUT
* Small-signal ripple on VDD alone; the references and the bias reference do not move.
* Reports PSRR at mid-code (32) at 100 kHz, 1 MHz and 20 MHz, the same at code 63,
* and the ripple that reaches the selected tap through the pass-gate drive. At both codes it
* also reports the worst PSRR from 100 kHz to 20 MHz with its frequency, and the worst
* residual of the bias line PB against VDD over the same band.

.include $ROOT/netlist/divtap.sp
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp
.param code=32

xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap
cload out 0 2p

* Probe PB without loading it
epb pb 0 xdut.xcore.pb 0 1

.include $ROOT/benches/measure/psrr.sp
.end
