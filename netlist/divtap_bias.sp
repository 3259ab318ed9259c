* divtap bias
.subckt divtap_bias IBIAS PB EN_I ENB CLAMP_I VDD VSS

* PMOS diode PA, unit of every current source on PB
* 10u/2u at 5 uA runs near weak inversion, so the tail and output sources keep headroom at ss
xdiode PA PA VDD VDD sg13_lv_pmos w=10u l=2u ng=2

* NMOS switch from the pin, gate at VDD when on
* Short channel for low leakage in power-down; 2u drops under 11 mV at 5 uA
xsw PA EN_I IBIAS VSS sg13_lv_nmos w=2u l=0.13u

* Filter resistor from PA's gate to PB, gates only
* About 0.75 Mohm of rhigh at ff and 100 C, where its sheet is lowest; with PB's line of about
* 7 pF the pole stays near 30 kHz there and lower at the other corners.
* The resistors lie in an n-well on VDD, so that their body capacitance goes to VDD rather than to VSS,
* where it raised PB's residual by about 2 dB.
xrf1 PA nf1 VDD rhigh w=0.5u l=100u
xrf2 nf1 nf2 VDD rhigh w=0.5u l=100u
xrf3 nf2 nf3 VDD rhigh w=0.5u l=100u
xrf4 nf3 PB VDD rhigh w=0.5u l=100u

* Bootstrap cap from PB to VDD, VDD on the bottom plate
* 4 pF: PB's capacitance to VSS and OUT, mostly the output source's gate-drain capacitance, sets
* PB's residual above the filter pole, and the PSRR at 20 MHz, code 63, ss still follows it.
* The wake sink below removes the extra charge.
xcpb PB VDD cap_cmim w=52u l=52u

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

* Wake sink, on from the enable until PB has arrived
* Only the pin's 5 uA would discharge PB's 7 pF, which takes over 400 ns at ss. The long device pulls
* PA down at 15 to 20 uA at every corner, slow enough that the detector stops it in time at ff.
* Its gate is the enable, so that no large gate sits at VDD in power-down, where 1u/7u leaked 33 nA
* at ff, 100 C.
xsk1 PA EN_I SK VSS sg13_lv_nmos w=1u l=7u
xsk2 SK ARRIVED_B VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* Arrival detector on PB
* 1.2 bias units charge 14 fF once PB nears its final value, so the sink stops within about 20 mV
* of it and the diode settles the rest. Once tripped, it stays off until the next power-down.
xdet ARRIVED PB VDD VDD sg13_lv_pmos w=12u l=2u
xdcap ARRIVED VSS cap_cmim w=3u l=3u
xdrst ARRIVED ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Long PMOS for a low crossing current on the slow input ramp; short NMOS, since a long one has
* VDD across it in power-down and leaked 9 nA at ff, 100 C
xd1p ARRIVED_B ARRIVED VDD VDD sg13_lv_pmos w=0.5u l=1u
xd1n ARRIVED_B ARRIVED VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends divtap_bias
