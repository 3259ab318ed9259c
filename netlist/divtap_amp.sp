* divtap buffer amplifier
.subckt divtap_amp INP INN OUT PB ENB VDD VSS

* Tail, one unit of the bias diode
xtail TAIL PB VDD VDD sg13_lv_pmos w=10u l=2u ng=2

* PMOS input pair, n-well on the common source
* 64 um2 a side for 0.4 mV of pair offset sigma; w/l 16 keeps it in weak inversion for headroom at ss
xm1 D1 INN TAIL TAIL sg13_lv_pmos w=32u l=2u ng=4
xm2 X INP TAIL TAIL sg13_lv_pmos w=32u l=2u ng=4

* NMOS cascode mirror load
* The lv NMOS Early voltage is only 1 to 3 V even at l 8u, so the mirror is cascoded for first-stage gain
* 64 um2 a side, w/l 1: strong enough inversion that the mirror adds little offset at the input
xm3 S3 D1 VSS VSS sg13_lv_nmos w=8u l=8u ng=2
xm4 S4 D1 VSS VSS sg13_lv_nmos w=8u l=8u ng=2
* Cascodes in weak inversion, for a small saturation voltage under X
xm3c D1 VCN S3 VSS sg13_lv_nmos w=8u l=1u ng=2
xm4c X VCN S4 VSS sg13_lv_nmos w=8u l=1u ng=2

* Cascode bias
* Half a unit from PB into a 1u/1u diode holds the mirror drains near 0.11 V
xbcn VCN PB VDD VDD sg13_lv_pmos w=5u l=2u
xdcn VCN VCN VSS VSS sg13_lv_nmos w=1u l=1u

* Second stage
* 16u/1u holds X near 0.3 V: above the cascode floor at ff, below the pair's drain limit at code 0
xm6 OUT X VSS VSS sg13_lv_nmos w=16u l=1u ng=2
* Output current source, eight units of the diode: 40 uA, over three times the largest divider current
xm7 OUT PB VDD VDD sg13_lv_pmos w=80u l=2u ng=16

* Miller compensation
* 2 pF with gm1 near 55 uS gives 4.4 MHz unity gain, so a loop crossover near 1.8 MHz at a gain of 2
xcc NZ OUT cap_cmim w=36.5u l=36.5u
* Nulling resistor, about 2.3 times 1/gm6, puts the zero near the output pole
xrz X NZ VSS rppd w=1u l=19u

* Power-down pull-down of the first stage
xpdx X ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends divtap_amp
