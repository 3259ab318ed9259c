* divtap buffer amplifier
.subckt divtap_amp INP INN OUT PB ENB VDD VSS

* Tail, one unit of the bias diode
xtail TAIL PB VDD VDD sg13_lv_pmos w=10u l=2u ng=2

* PMOS input pair, n-well on the common source
* 128 um2 a side for 0.28 mV of pair offset sigma; w/l 8 lifts the tail about 40 mV over w/l 16 at ff,
* which the pair's drains need at code 0, and four 8u fingers make the common-centroid array
xm1 D1 INN TAIL TAIL sg13_lv_pmos w=32u l=4u ng=4
xm2 X INP TAIL TAIL sg13_lv_pmos w=32u l=4u ng=4

* NMOS cascode mirror load
* The lv NMOS Early voltage is only 1 to 3 V even at l 8u, so the mirror is cascoded for first-stage gain
* 81 um2 a side, w/l 1: the mirror's share of the offset stays near 0.45 mV, and its pole near 3.6 MHz at ff
xm3 S3 D1 VSS VSS sg13_lv_nmos w=9u l=9u ng=2
xm4 S4 D1 VSS VSS sg13_lv_nmos w=9u l=9u ng=2
* Wide cascodes in weak inversion: X sits only 0.23 to 0.25 V above ground at ff, so each device of the stack gets about 4 Ut
xm3c D1 VCN S3 VSS sg13_lv_nmos w=32u l=2u ng=4
xm4c X VCN S4 VSS sg13_lv_nmos w=32u l=2u ng=4

* Cascode bias
* Half a unit from PB into a 1u/1u diode holds the mirror drains near 0.17 V
xbcn VCN PB VDD VDD sg13_lv_pmos w=5u l=2u
xdcn VCN VCN VSS VSS sg13_lv_nmos w=1u l=1u

* Second stage
* Long and wide: l 4u for output resistance at OUT = 0.3 V; w 55u keeps the current density of the
* output source's 55 uA, so that X stays within a few mV of D1 at code 32
xm6 OUT X VSS VSS sg13_lv_nmos w=55u l=4u ng=4
* Output current source, 22 bias units: 55 uA, five and a half times the largest divider current
* At code 63 and ss it has only 0.19 V across it, and its output conductance and its gm times PB's
* residual set the PSRR at 20 MHz; 32 units left 17 dB there. Fewer units cost open-loop gain at
* code 0, which is 60.4 dB at ff with 22.
xm7 OUT PB VDD VDD sg13_lv_pmos w=110u l=2u ng=22

* Miller compensation
* 2.4 pF puts the loop crossover near 1.2 MHz, a third of the mirror pole at ff
xcc NZ OUT cap_cmim w=40u l=40u
* Nulling resistor, 3.7 times 1/gm6 at ff and 4.9 times at ss, puts the zero near the output pole
xrz X NZ VSS rppd w=1u l=19u

* Power-down pull-down of the first stage
xpdx X ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends divtap_amp
