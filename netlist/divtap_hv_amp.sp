* divtap_hv buffer amplifier
.subckt divtap_hv_amp INP INN OUT PB PO PD VDDH VSS

* Tail, two PB units behind the power-down switch
* Each switch drops at most 5 mV (op bench, ss), since every mV costs the low-density sources current
xswt ST PD VDDH VDDH sg13_hv_pmos w=12u l=0.4u ng=2
xtail TAIL PB ST VDDH sg13_hv_pmos w=20u l=2u ng=4

* PMOS input pair, n-well on the common source
* 120 um2 a side. l 3u raises |Vgs| over l 2u, which the drains need at code 0 (sf, 100 C).
xm1 D1 INN TAIL TAIL sg13_hv_pmos w=40u l=3u ng=4
xm2 X INP TAIL TAIL sg13_hv_pmos w=40u l=3u ng=4

* NMOS mirror load
* The mirror runs deeper in weak inversion than the pair, so its threshold spread counts for more
* at the input than the pair's. 300 um2 a side brings the offset sigma to 1.2 mV (input_offset, tt, 30 samples), where
* 48u/2u gave 2.3 mV. Its diode still leaves the pair 42 mV over the 5 kT/q + 50 mV line at code 0
* at sf, 100 C (op bench).
xm3 D1 D1 VSS VSS sg13_hv_nmos w=60u l=5u ng=6
xm4 X D1 VSS VSS sg13_hv_nmos w=60u l=5u ng=6

* Second stage
* Sized for the mirror's Vgs at about 46 uA rather than its W/L, since the l 2u device needs only
* about half the mirror's current per square for the same Vgs. X sits 14 to 41 mV below D1, and the
* systematic offset is -0.06 to -0.17 mV at codes 0, 32 and 63 (op bench, tt, ss, ff, sf, fs).
xm6 OUT X VSS VSS sg13_hv_nmos w=440u l=2u ng=44

* Output source on PO, behind its power-down switch
xsw7 S7 PD VDDH VDDH sg13_hv_pmos w=100u l=0.4u ng=10
xm7 OUT PO S7 VDDH sg13_hv_pmos w=220u l=2u ng=44

* Miller compensation
* 1.9 pF gives a 3.5 V/us slope and 0.63 us of code 0 to 63 settling at ss (settle bench). 2.9 pF
* took 0.94 us there with the first mirror.
xcc NZ OUT cap_cmim w=36u l=36u
xrz X NZ VSS rppd w=1u l=20u

* Power-down pull-down of the first stage
xpdx X PD VSS VSS sg13_hv_nmos w=0.6u l=0.45u

.ends divtap_hv_amp
