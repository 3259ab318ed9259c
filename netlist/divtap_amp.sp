* divtap buffer amplifier
.subckt divtap_amp INP INN OUT PB PO ENB VDD VSS

* Tail, one unit of PB, behind its power-down switch
* 4u at 0.13u: a few mV at 5 uA in the operating points read while sizing, within the 10 mV budget
xswt ST ENB VDD VDD sg13_lv_pmos w=4u l=0.13u
xtail TAIL PB ST VDD sg13_lv_pmos w=10u l=2u ng=2

* PMOS input pair, n-well on the common source
* 128 um2 a side for 0.28 mV of pair offset sigma; w/l 8 lifts the tail about 40 mV over w/l 16 at ff,
* which the pair's drains need at code 0, and four 8u fingers make the common-centroid array
xm1 D1 INN TAIL TAIL sg13_lv_pmos w=32u l=4u ng=4
xm2 X INP TAIL TAIL sg13_lv_pmos w=32u l=4u ng=4

* NMOS cascode mirror load
* The mirror's gate is its cascode's drain, so Vgs of the mirror must hold both devices of the stack.
* At ff, 100 C that leaves 40 to 70 mV for the cascode with any 81 um2 shape above 2.5 uA a side
* (18u/4.5u at 7.5 uA leaves 16 mV), so the mirror keeps 9u/9u at 2.5 uA and the loop's phase
* margin comes from the divider's feed-forward cap and Cc instead.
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

* Output current source on its own line PO, behind its power-down switch
* 110 squares at 55 uA, half the density of the old source on PB: about 20 mV more headroom at
* code 63 for 6 dB more gm against PO's residual. Lower densities gained PSRR at the 1.08 V, 100 C
* crossings but lost the 20 dB band at ss, 1.08 V, 0 C.
* The switch, 40u at 0.13u, costs about 5 mV at 55 uA in the operating points read while sizing.
xsw7 S7 ENB VDD VDD sg13_lv_pmos w=40u l=0.13u ng=4
xm7 OUT PO S7 VDD sg13_lv_pmos w=220u l=2u ng=44

* Miller compensation
* 2.9 pF puts the loop crossover near 1 MHz at ff, under a third of the mirror pole
xcc NZ OUT cap_cmim w=44u l=44u
* Nulling resistor, about 4 times 1/gm6 at ff. Longer ones lifted the phase margin but let VDD
* ripple through Cc into X above 10 MHz: 35 um cost 1.3 dB of PSRR at 20 MHz, code 63, ss.
xrz X NZ VSS rppd w=1u l=20u

* Power-down pull-down of the first stage
xpdx X ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends divtap_amp
