* divtap code-bit decode

.subckt divtap_decode CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 B0 B1 B2 B3 B4 B5
+ BN0 BN1 BN2 BN3 BN4 BN5 CLAMP VDD VSS

* Every NMOS has L 0.13 um, where the halo threshold leaks least. The first
* B inverter has PMOS L 0.25 um, which leaks about a quarter as much at ff,
* 100 C. The two line drivers keep PMOS L 0.13 um, so that their edges
* track the NMOS from ss at 0 C to ff at 100 C. With L 0.25 um there, the
* B to BN skew reached 80 ps at those corners.
* The BN inverter is smaller than the second B inverter, so its single
* edge lands with the two-stage B edge. The line drivers are sized for the
* extracted tree, whose lines carry 49 fF of wiring on bit 0 down to 22 fF
* on bit 4, most of it to VSS shields. Each driver's PMOS is 1.1 to
* 1.9 times its NMOS, set so that both edges of B land within 25 ps of
* BN's at tt, ss and ff.

* Inverter supply VDDQ
* 150 kohm of rppd and 15 pF of cmim put the pole near 70 kHz, and under 200 kHz at ff, so VDD
* ripple stays off the pass-gate drive. The charge switched at the 31 to 32 change droops it by about
* 14 mV at tt; with 10 pF it was 21 mV and the droop's share of the glitch area three times as large.
XRQ1 VDD nq1 VSS rppd w=1u l=96u
XRQ2 nq1 nq2 VSS rppd w=1u l=96u
XRQ3 nq2 nq3 VSS rppd w=1u l=96u
XRQ4 nq3 nq4 VSS rppd w=1u l=96u
XRQ5 nq4 nq5 VSS rppd w=1u l=96u
XRQ6 nq5 VDDQ VSS rppd w=1u l=96u
XCQ1 VDDQ VSS cap_cmim w=40.8u l=40.8u
XCQ2 VDDQ VSS cap_cmim w=40.8u l=40.8u
XCQ3 VDDQ VSS cap_cmim w=40.8u l=40.8u
XCQ4 VDDQ VSS cap_cmim w=40.8u l=40.8u
XCQ5 VDDQ VSS cap_cmim w=40.8u l=40.8u
XCQ6 VDDQ VSS cap_cmim w=40.8u l=40.8u

* Filter bypass
* VDDQ is tied to VDD whenever CLAMP is high, in power-down and through the wake's clamp phase.
* Through the filter alone VDDQ takes several us to charge after power-up, and below about 0.9 V
* the pass gates cannot pass the top taps. 1u/0.13u charges the 15 pF with a time constant of
* about 40 ns at ss and, off at Vds near zero, adds under 0.1 uS across the filter at ff. The
* inverter sits on VDD, so the bypass gate follows VDD when it is off; its long PMOS leaks 0.3 nA
* in power-down at ff.
XQBN CLAMPB CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQBP CLAMPB CLAMP VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XQS VDDQ CLAMPB VDD VDD sg13_lv_pmos w=1u l=0.13u

* Bit 0, 32 level-1 gates on each line
XB0N1 BSTAGE0 CODE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB0P1 BSTAGE0 CODE0 VDDQ VDDQ sg13_lv_pmos w=0.75u l=0.25u
XB0N2 B0 BSTAGE0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XB0P2 B0 BSTAGE0 VDDQ VDDQ sg13_lv_pmos w=1.04u l=0.13u
XBN0N BN0 CODE0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XBN0P BN0 CODE0 VDDQ VDDQ sg13_lv_pmos w=0.94u l=0.13u

* Bit 1, 16 level-2 gates on each line
XB1N1 BSTAGE1 CODE1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XB1P1 BSTAGE1 CODE1 VDDQ VDDQ sg13_lv_pmos w=0.4u l=0.25u
XB1N2 B1 BSTAGE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB1P2 B1 BSTAGE1 VDDQ VDDQ sg13_lv_pmos w=0.56u l=0.13u
XBN1N BN1 CODE1 VSS VSS sg13_lv_nmos w=0.32u l=0.13u
XBN1P BN1 CODE1 VDDQ VDDQ sg13_lv_pmos w=0.61u l=0.13u

* Bit 2, 8 level-3 gates on each line
XB2N1 BSTAGE2 CODE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XB2P1 BSTAGE2 CODE2 VDDQ VDDQ sg13_lv_pmos w=0.4u l=0.25u
XB2N2 B2 BSTAGE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB2P2 B2 BSTAGE2 VDDQ VDDQ sg13_lv_pmos w=0.58u l=0.13u
XBN2N BN2 CODE2 VSS VSS sg13_lv_nmos w=0.32u l=0.13u
XBN2P BN2 CODE2 VDDQ VDDQ sg13_lv_pmos w=0.59u l=0.13u

* Bit 3, 4 level-4 gates on each line
XB3N1 BSTAGE3 CODE3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XB3P1 BSTAGE3 CODE3 VDDQ VDDQ sg13_lv_pmos w=0.4u l=0.25u
XB3N2 B3 BSTAGE3 VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XB3P2 B3 BSTAGE3 VDDQ VDDQ sg13_lv_pmos w=0.54u l=0.13u
XBN3N BN3 CODE3 VSS VSS sg13_lv_nmos w=0.26u l=0.13u
XBN3P BN3 CODE3 VDDQ VDDQ sg13_lv_pmos w=0.44u l=0.13u

* Bit 4, 2 level-5 gates on each line
XB4N1 BSTAGE4 CODE4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XB4P1 BSTAGE4 CODE4 VDDQ VDDQ sg13_lv_pmos w=0.4u l=0.25u
XB4N2 B4 BSTAGE4 VSS VSS sg13_lv_nmos w=0.38u l=0.13u
XB4P2 B4 BSTAGE4 VDDQ VDDQ sg13_lv_pmos w=0.54u l=0.13u
XBN4N BN4 CODE4 VSS VSS sg13_lv_nmos w=0.26u l=0.13u
XBN4P BN4 CODE4 VDDQ VDDQ sg13_lv_pmos w=0.41u l=0.13u

* Bit 5, 1 level-6 gate on each line
* B5 has a VSS shield on both sides (22 fF) and BN5 on one (14 fF), so
* the second B inverter is the largest after bit 0's. Its first inverter
* has bit 0's size, since the minimum one left B5 up to 100 ps late at ss.
XB5N1 BSTAGE5 CODE5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB5P1 BSTAGE5 CODE5 VDDQ VDDQ sg13_lv_pmos w=0.75u l=0.25u
XB5N2 B5 BSTAGE5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XB5P2 B5 BSTAGE5 VDDQ VDDQ sg13_lv_pmos w=0.9u l=0.13u
XBN5N BN5 CODE5 VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XBN5P BN5 CODE5 VDDQ VDDQ sg13_lv_pmos w=0.45u l=0.13u

.ends divtap_decode
