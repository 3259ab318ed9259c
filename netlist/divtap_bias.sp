* divtap bias
.subckt divtap_bias IBIAS PB EN_I CLAMP_I VDD VSS

* PMOS diode PA, unit of every current source on PB
* 10u/2u at 5 uA runs near weak inversion, so the tail and output sources keep headroom at ss
xdiode PA PA VDD VDD sg13_lv_pmos w=10u l=2u ng=2

* NMOS switch from the pin, gate at VDD when on
* Short channel for low leakage in power-down; 2u drops under 11 mV at 5 uA
xsw PA EN_I IBIAS VSS sg13_lv_nmos w=2u l=0.13u

* Filter resistor from PA's gate to PB, gates only
* About 0.75 Mohm of rhigh at ff and 100 C, where its sheet is lowest; with PB's line of about
* 4.5 pF the pole stays near 50 kHz there and lower at the other corners
xrf1 PA nf1 VSS rhigh w=0.5u l=100u
xrf2 nf1 nf2 VSS rhigh w=0.5u l=100u
xrf3 nf2 nf3 VSS rhigh w=0.5u l=100u
xrf4 nf3 PB VSS rhigh w=0.5u l=100u

* Bootstrap cap from PB to VDD, VDD on the bottom plate
* 2.5 pF: PB's capacitance to VSS (gate-drain overlap, wire, resistor) is about 0.1 pF, so this
* keeps PB's residual near -32 dB above the filter pole; more would slow the wake
xcpb PB VDD cap_cmim w=40.8u l=40.8u

* Filter bypass, closed while the clamp is asserted and until the hold below runs out
* PMOS with its n-well on PA: without back bias it conducts at ss with PB near 0.55 V, where an
* NMOS gate would sit below threshold. Sized for Ron under a third of PA's 1/gm at ss, 1.08 V, 0 C.
xbyp PB BYPASS_B PA PA sg13_lv_pmos w=12u l=0.5u

* Bypass hold after the clamp release
* OUT's rise at the release pushes about 40 fC into PB through the output source, which the
* filter would take microseconds to drain. The bypass therefore stays closed until a tenth of a
* bias unit has charged 0.6 pF to the inverter threshold, about 0.55 us at ss, so that PA absorbs it.
xhsrc HOLD PB VDD VDD sg13_lv_pmos w=1u l=2u
xhcap HOLD VSS cap_cmim w=20u l=20u
xhrst HOLD CLAMP_I VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Long first inverter: its input ramps slowly, so keep the crossing current low
xh1p HOLD_B HOLD VDD VDD sg13_lv_pmos w=0.5u l=1u
xh1n HOLD_B HOLD VSS VSS sg13_lv_nmos w=0.3u l=1u
xh2p BYPASS_B HOLD_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xh2n BYPASS_B HOLD_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Power-down pull-ups
* l 0.5u: off in operation with up to 0.8 V across them, so keep them out of the short-channel leakage at ff
xpua PA EN_I VDD VDD sg13_lv_pmos w=0.5u l=0.5u
* l 2u on PB: its leakage at ff, 100 C flows through the filter resistor and lifts PB above PA
xpub PB EN_I VDD VDD sg13_lv_pmos w=0.5u l=2u

.ends divtap_bias
