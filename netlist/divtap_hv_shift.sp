* divtap_hv code-bit level shifter

.subckt divtap_hv_shift IN INB OUT OUTB VDDQH VSS

* Pull-downs from the lv inverters
* W/L 10 against the load's 0.15, so that a gate at VDD 1.08 V overcomes the load at VDDQH 3.63 V
XN1 OUTB IN VSS VSS sg13_hv_nmos w=4.5u l=0.45u
XN2 OUT INB VSS VSS sg13_hv_nmos w=4.5u l=0.45u

* Cross-coupled load
* The rising side trails the falling one by the time this PMOS takes to charge it, 2.1 ns at
* ss, 0 C in the shift_delay bench, so the decode waits for the rising side in both directions.
XP1 OUTB OUT VDDQH VDDQH sg13_hv_pmos w=0.3u l=2u
XP2 OUT OUTB VDDQH VDDQH sg13_hv_pmos w=0.3u l=2u

.ends divtap_hv_shift
