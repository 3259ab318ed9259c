* divtap_hv code-bit decode
.include divtap_hv_shift.sp

.subckt divtap_hv_decode CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 B0 B1 B2 B3 B4 B5
+ BN0 BN1 BN2 BN3 BN4 BN5 CLHB VDD VDDH VSS

* The lv pair of each bit drives only the shifter's gates, so it keeps the least widths, NMOS
* L 0.13 um and PMOS L 0.25 um against leakage on VDD.
* The shifter's rising output trails its falling one by 1 to 1.5 ns, so a line taken from one
* output moved that much earlier on a rising code than on a falling one. At the 31 to 32 change
* B5 then closed onto tap 63 well before bits 0 to 4 had moved (glitch_probe bench). Each bit
* therefore waits for both outputs in a C-element (OUT and U, the inverted OUTB), whose node SB
* changes only on the shifter's late rising edge in either direction. U has a weak pull-up, so
* that the slow OUTB ramp draws little crossing current, and a low threshold, which takes out the
* extra inverter delay on U's side. SB needs no keeper, since OUT and U agree in every static state.
* B and BN both come from S, the inverted SB. BN takes one inverter from S and B two. The line
* drivers scale with the line load (bits 1 and 2 at 0.8, bit 3 at 0.65, bits 4 and 5 at 0.5 of
* bit 0), which saves charge from VDDQH, and each BN PMOS was set so that BN lands with B.

* Driver supply VDDQH
* Four rppd of about 25 kohm keep VDDH ripple off the lines. Each code change draws about 1.6 pC
* from VDDQH at tt, 1.0 pC of it the tree's lines (line_charge bench), so ten cmim of 2.5 pF
* hold the 31 to 32 droop to 51 to 80 mV (glitch bench, ss to ff), against 130 to 226 mV with four.
XRQ1 VDDH nq1 VSS rppd w=1u l=96u
XRQ2 nq1 nq2 VSS rppd w=1u l=96u
XRQ3 nq2 nq3 VSS rppd w=1u l=96u
XRQ4 nq3 VDDQH VSS rppd w=1u l=96u
XCQ1 VDDQH VSS cap_cmim w=40.8u l=40.8u
XCQ2 VDDQH VSS cap_cmim w=40.8u l=40.8u
XCQ3 VDDQH VSS cap_cmim w=40.8u l=40.8u
XCQ4 VDDQH VSS cap_cmim w=40.8u l=40.8u
XCQ5 VDDQH VSS cap_cmim w=40.8u l=40.8u
XCQ6 VDDQH VSS cap_cmim w=40.8u l=40.8u
XCQ7 VDDQH VSS cap_cmim w=40.8u l=40.8u
XCQ8 VDDQH VSS cap_cmim w=40.8u l=40.8u
XCQ9 VDDQH VSS cap_cmim w=40.8u l=40.8u
XCQ10 VDDQH VSS cap_cmim w=40.8u l=40.8u

* Filter bypass
* VDDQH is tied to VDDH whenever CLHB is low: in power-down, through the wake's clamp phase and
* once VDD is lost. CLHB is the core's clamp shifter output at VDDH levels. Through the filter alone
* VDDQH takes several us to charge after power-up, and at about 1.2 V the pass gates cannot hold SEL
* at the top taps. 2u/0.45u brings VDDQH within 10 mV of VDDH 0.6 us after a 100 ns ramp at ss with
* worst-case caps, before the clamp can release 0.64 us after EN (power_up bench); 1u took 1.15 us.
* Off, its gate and source both sit at VDDH, so it adds almost nothing across the filter.
XQS VDDQH CLHB VDDH VDDH sg13_hv_pmos w=2u l=0.45u

* Bit 0, 32 level-1 gates on each line
XI0N1 INB0 CODE0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI0P1 INB0 CODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XI0N2 IN0 INB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI0P2 IN0 INB0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XS0 IN0 INB0 OUT0 OUTB0 VDDQH VSS divtap_hv_shift
XU0N U0 OUTB0 VSS VSS sg13_hv_nmos w=0.35u l=0.45u
XU0P U0 OUTB0 VDDQH VDDQH sg13_hv_pmos w=0.3u l=1u
XC0P1 CP0 OUT0 VDDQH VDDQH sg13_hv_pmos w=1u l=0.4u
XC0P2 SB0 U0 CP0 VDDQH sg13_hv_pmos w=1u l=0.4u
XC0N1 SB0 OUT0 CN0 VSS sg13_hv_nmos w=0.7u l=0.45u
XC0N2 CN0 U0 VSS VSS sg13_hv_nmos w=0.7u l=0.45u
XD0N S0 SB0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XD0P S0 SB0 VDDQH VDDQH sg13_hv_pmos w=1.2u l=0.4u
XBN0N BN0 S0 VSS VSS sg13_hv_nmos w=1u l=0.45u
XBN0P BN0 S0 VDDQH VDDQH sg13_hv_pmos w=1.85u l=0.4u
XB0N1 BSTAGE0 S0 VSS VSS sg13_hv_nmos w=1u l=0.45u
XB0P1 BSTAGE0 S0 VDDQH VDDQH sg13_hv_pmos w=2u l=0.4u
XB0N2 B0 BSTAGE0 VSS VSS sg13_hv_nmos w=1u l=0.45u
XB0P2 B0 BSTAGE0 VDDQH VDDQH sg13_hv_pmos w=2.5u l=0.4u

* Bit 1, 16 level-2 gates on each line
XI1N1 INB1 CODE1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI1P1 INB1 CODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XI1N2 IN1 INB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI1P2 IN1 INB1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XS1 IN1 INB1 OUT1 OUTB1 VDDQH VSS divtap_hv_shift
XU1N U1 OUTB1 VSS VSS sg13_hv_nmos w=0.35u l=0.45u
XU1P U1 OUTB1 VDDQH VDDQH sg13_hv_pmos w=0.3u l=1u
XC1P1 CP1 OUT1 VDDQH VDDQH sg13_hv_pmos w=1u l=0.4u
XC1P2 SB1 U1 CP1 VDDQH sg13_hv_pmos w=1u l=0.4u
XC1N1 SB1 OUT1 CN1 VSS sg13_hv_nmos w=0.7u l=0.45u
XC1N2 CN1 U1 VSS VSS sg13_hv_nmos w=0.7u l=0.45u
XD1N S1 SB1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XD1P S1 SB1 VDDQH VDDQH sg13_hv_pmos w=1.2u l=0.4u
XBN1N BN1 S1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u
XBN1P BN1 S1 VDDQH VDDQH sg13_hv_pmos w=1.5u l=0.4u
XB1N1 BSTAGE1 S1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u
XB1P1 BSTAGE1 S1 VDDQH VDDQH sg13_hv_pmos w=1.6u l=0.4u
XB1N2 B1 BSTAGE1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u
XB1P2 B1 BSTAGE1 VDDQH VDDQH sg13_hv_pmos w=2u l=0.4u

* Bit 2, 8 level-3 gates on each line
XI2N1 INB2 CODE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI2P1 INB2 CODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XI2N2 IN2 INB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI2P2 IN2 INB2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XS2 IN2 INB2 OUT2 OUTB2 VDDQH VSS divtap_hv_shift
XU2N U2 OUTB2 VSS VSS sg13_hv_nmos w=0.35u l=0.45u
XU2P U2 OUTB2 VDDQH VDDQH sg13_hv_pmos w=0.3u l=1u
XC2P1 CP2 OUT2 VDDQH VDDQH sg13_hv_pmos w=1u l=0.4u
XC2P2 SB2 U2 CP2 VDDQH sg13_hv_pmos w=1u l=0.4u
XC2N1 SB2 OUT2 CN2 VSS sg13_hv_nmos w=0.7u l=0.45u
XC2N2 CN2 U2 VSS VSS sg13_hv_nmos w=0.7u l=0.45u
XD2N S2 SB2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XD2P S2 SB2 VDDQH VDDQH sg13_hv_pmos w=1.2u l=0.4u
XBN2N BN2 S2 VSS VSS sg13_hv_nmos w=0.8u l=0.45u
XBN2P BN2 S2 VDDQH VDDQH sg13_hv_pmos w=1.45u l=0.4u
XB2N1 BSTAGE2 S2 VSS VSS sg13_hv_nmos w=0.8u l=0.45u
XB2P1 BSTAGE2 S2 VDDQH VDDQH sg13_hv_pmos w=1.6u l=0.4u
XB2N2 B2 BSTAGE2 VSS VSS sg13_hv_nmos w=0.8u l=0.45u
XB2P2 B2 BSTAGE2 VDDQH VDDQH sg13_hv_pmos w=2u l=0.4u

* Bit 3, 4 level-4 gates on each line
XI3N1 INB3 CODE3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI3P1 INB3 CODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XI3N2 IN3 INB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI3P2 IN3 INB3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XS3 IN3 INB3 OUT3 OUTB3 VDDQH VSS divtap_hv_shift
XU3N U3 OUTB3 VSS VSS sg13_hv_nmos w=0.35u l=0.45u
XU3P U3 OUTB3 VDDQH VDDQH sg13_hv_pmos w=0.3u l=1u
XC3P1 CP3 OUT3 VDDQH VDDQH sg13_hv_pmos w=1u l=0.4u
XC3P2 SB3 U3 CP3 VDDQH sg13_hv_pmos w=1u l=0.4u
XC3N1 SB3 OUT3 CN3 VSS sg13_hv_nmos w=0.7u l=0.45u
XC3N2 CN3 U3 VSS VSS sg13_hv_nmos w=0.7u l=0.45u
XD3N S3 SB3 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XD3P S3 SB3 VDDQH VDDQH sg13_hv_pmos w=1.2u l=0.4u
XBN3N BN3 S3 VSS VSS sg13_hv_nmos w=0.59u l=0.45u
XBN3P BN3 S3 VDDQH VDDQH sg13_hv_pmos w=1.17u l=0.4u
XB3N1 BSTAGE3 S3 VSS VSS sg13_hv_nmos w=0.65u l=0.45u
XB3P1 BSTAGE3 S3 VDDQH VDDQH sg13_hv_pmos w=1.3u l=0.4u
XB3N2 B3 BSTAGE3 VSS VSS sg13_hv_nmos w=0.65u l=0.45u
XB3P2 B3 BSTAGE3 VDDQH VDDQH sg13_hv_pmos w=1.62u l=0.4u

* Bit 4, 2 level-5 gates on each line
XI4N1 INB4 CODE4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI4P1 INB4 CODE4 VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XI4N2 IN4 INB4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI4P2 IN4 INB4 VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XS4 IN4 INB4 OUT4 OUTB4 VDDQH VSS divtap_hv_shift
XU4N U4 OUTB4 VSS VSS sg13_hv_nmos w=0.35u l=0.45u
XU4P U4 OUTB4 VDDQH VDDQH sg13_hv_pmos w=0.3u l=1u
XC4P1 CP4 OUT4 VDDQH VDDQH sg13_hv_pmos w=1u l=0.4u
XC4P2 SB4 U4 CP4 VDDQH sg13_hv_pmos w=1u l=0.4u
XC4N1 SB4 OUT4 CN4 VSS sg13_hv_nmos w=0.7u l=0.45u
XC4N2 CN4 U4 VSS VSS sg13_hv_nmos w=0.7u l=0.45u
XD4N S4 SB4 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XD4P S4 SB4 VDDQH VDDQH sg13_hv_pmos w=1.2u l=0.4u
XBN4N BN4 S4 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
XBN4P BN4 S4 VDDQH VDDQH sg13_hv_pmos w=0.91u l=0.4u
XB4N1 BSTAGE4 S4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XB4P1 BSTAGE4 S4 VDDQH VDDQH sg13_hv_pmos w=1u l=0.4u
XB4N2 B4 BSTAGE4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XB4P2 B4 BSTAGE4 VDDQH VDDQH sg13_hv_pmos w=1.25u l=0.4u

* Bit 5, 1 level-6 gate on each line
XI5N1 INB5 CODE5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI5P1 INB5 CODE5 VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XI5N2 IN5 INB5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI5P2 IN5 INB5 VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XS5 IN5 INB5 OUT5 OUTB5 VDDQH VSS divtap_hv_shift
XU5N U5 OUTB5 VSS VSS sg13_hv_nmos w=0.35u l=0.45u
XU5P U5 OUTB5 VDDQH VDDQH sg13_hv_pmos w=0.3u l=1u
XC5P1 CP5 OUT5 VDDQH VDDQH sg13_hv_pmos w=1u l=0.4u
XC5P2 SB5 U5 CP5 VDDQH sg13_hv_pmos w=1u l=0.4u
XC5N1 SB5 OUT5 CN5 VSS sg13_hv_nmos w=0.7u l=0.45u
XC5N2 CN5 U5 VSS VSS sg13_hv_nmos w=0.7u l=0.45u
XD5N S5 SB5 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XD5P S5 SB5 VDDQH VDDQH sg13_hv_pmos w=1.2u l=0.4u
XBN5N BN5 S5 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XBN5P BN5 S5 VDDQH VDDQH sg13_hv_pmos w=0.6u l=0.4u
XB5N1 BSTAGE5 S5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XB5P1 BSTAGE5 S5 VDDQH VDDQH sg13_hv_pmos w=1u l=0.4u
XB5N2 B5 BSTAGE5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XB5P2 B5 BSTAGE5 VDDQH VDDQH sg13_hv_pmos w=1.25u l=0.4u

.ends divtap_hv_decode
