* divtap bias
.subckt divtap_bias IBIAS PB PO EN_I ENB CLAMP_I VDD VSS

* Output source line PO

* Diode POD, fed by the pin
* 20u/2u at 5 uA runs at the output source's current density, half that of PA, so that the source
* keeps about 20 mV more headroom at code 63 than it had on PB
xpod POD POD VDD VDD sg13_lv_pmos w=20u l=2u ng=4

* NMOS switch from the pin, gate at VDD when on
xsw POD EN_I IBIAS VSS sg13_lv_nmos w=2u l=0.13u

* Filter resistor from POD to PO, in an n-well on VDD
* About 1 Mohm of rhigh; the pin's capacitance lifts POD's residual to -20 dB at 1 MHz, and the
* filter takes it below PO's capacitive floor
xrfo1 POD nfo1 VDD rhigh w=0.5u l=100u
xrfo2 nfo1 nfo2 VDD rhigh w=0.5u l=100u
xrfo3 nfo2 nfo3 VDD rhigh w=0.5u l=100u
xrfo4 nfo3 PO VDD rhigh w=0.5u l=100u

* Bootstrap cap from PO to VDD, VDD on the bottom plate
* 7.8 pF against the output source's gate-drain capacitance to OUT and PO's drawn coupling to other
* nets, about 110 fF in all, holds PO's residual near -39 dB over the band extracted
xcpo PO VDD cap_cmim w=72u l=72u

* Filter bypass, as on PB
xbypo PO BYPASS_B POD POD sg13_lv_pmos w=12u l=0.5u
* NMOS dummy on the opposite phase takes back the bypass's charge as it opens. A PMOS dummy would
* leave its channel from PO to a node at VSS and raise the residual.
xbydo PO HOLD_B PO VSS sg13_lv_nmos w=6u l=0.5u

* Tail and cascode line PB

* PMOS diode PA, unit of the tail and of the cascode bias
* 10u/2u at 5 uA runs near weak inversion, so the tail keeps headroom at ss
xdiode PA PA VDD VDD sg13_lv_pmos w=10u l=2u ng=2

* PA's current, turned round from POD by an NMOS mirror
* On POD rather than PO, so that PA follows the pin as soon as POD settles; PB's filter takes out
* POD's residual. l 8u on the NMOS pair keeps the sink's drain conductance, which sees VDD's
* ripple, from lifting PA's residual.
xpam NPA POD VDD VDD sg13_lv_pmos w=20u l=2u ng=2
xnpa NPA NPA VSS VSS sg13_lv_nmos w=4u l=8u
xpas PA NPA VSS VSS sg13_lv_nmos w=4u l=8u

* Filter resistor from PA's gate to PB, gates only, in an n-well on VDD
* Half of PO's: PB's residual reaches OUT only through the tail's common-mode current, and the
* shorter filter lets the bypass's kick fade sooner after it opens
xrf1 PA nf1 VDD rhigh w=0.5u l=100u
xrf2 nf1 PB VDD rhigh w=0.5u l=100u

* Bootstrap cap from PB to VDD, VDD on the bottom plate
* PB carries only the tail and the cascode bias; 2.9 pF keeps the bypass's kick near 5 mV
xcpb PB VDD cap_cmim w=44u l=44u

* Filter bypass, closed while the clamp is asserted and until the hold below runs out
* PMOS with its n-well on PA: without back bias it conducts at ss with PB near 0.55 V, where an
* NMOS gate would sit below threshold. Sized for Ron under a third of PA's 1/gm at ss, 1.08 V, 0 C.
xbyp PB BYPASS_B PA PA sg13_lv_pmos w=12u l=0.5u
* Dummy as on PO, half the bypass's width
xbyd PB HOLD_B PB VSS sg13_lv_nmos w=6u l=0.5u

* Bypass hold after the clamp release
* OUT's rise at the release pushes charge into PO through the output source's gate-drain capacitance,
* which the filter would take microseconds to drain. The bypass therefore stays closed until a tenth
* of a bias unit has charged 0.6 pF to the inverter threshold, about 0.55 us at ss, so that POD absorbs it.
xhsrc HOLD PB VDD VDD sg13_lv_pmos w=1u l=2u
xhcap HOLD VSS cap_cmim w=20u l=20u
xhrst HOLD CLAMP_I VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Long first inverter: its input ramps slowly, so keep the crossing current low
xh1p HOLD_B HOLD VDD VDD sg13_lv_pmos w=0.5u l=1u
xh1n HOLD_B HOLD VSS VSS sg13_lv_nmos w=0.3u l=1u
xh2p BYPASS_B HOLD_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xh2n BYPASS_B HOLD_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Power-down pull-ups and pull-downs
* l 0.5u: off in operation with up to 0.8 V across them, so keep them out of the short-channel leakage at ff
xpupod POD EN_I VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xpua PA EN_I VDD VDD sg13_lv_pmos w=0.5u l=0.5u
* PO and PB follow their diodes through the bypasses, which are closed in power-down. A pull-up on
* the filtered side leaked through the filter at ff, 100 C and offset the line from its diode by 5 mV.
* NPA to VSS, so that PA's sink is off
xpdnpa NPA ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Wake sinks, on from the enable until their line has arrived
* The pin's 5 uA alone would discharge PO's line in about 400 ns at ss. Each long device pulls its
* diode down at every corner, slow enough that its detector stops it in time at ff. PA's sink is
* shorter, since PA's current only arrives once POD has settled. The gates are the enable, so that
* no large gate sits at VDD in power-down.
xsko1 POD EN_I SKO VSS sg13_lv_nmos w=1u l=7u
xsko2 SKO ARRIVEDO_B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xsk1 PA EN_I SK VSS sg13_lv_nmos w=1u l=4u
xsk2 SK ARRIVED_B VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* Arrival detectors on PO and PB
* Part of a unit on each line (0.6 of POD's, 0.4 of PA's) charges 14 fF and the drawn node once
* the line nears its final value, so the sink stops within a few tens of mV of it and the diode
* settles the rest. Drawn, the node carries twice the cap's own capacitance, and a 3 um detector on
* PO let its sink pull PO about 40 mV past its final value. Once tripped, each stays off until the
* next power-down.
xdeto ARRIVEDO PO VDD VDD sg13_lv_pmos w=12u l=2u
xdcapo ARRIVEDO VSS cap_cmim w=3u l=3u
xdrsto ARRIVEDO ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdo1p ARRIVEDO_B ARRIVEDO VDD VDD sg13_lv_pmos w=0.5u l=1u
xdo1n ARRIVEDO_B ARRIVEDO VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdet ARRIVED PB VDD VDD sg13_lv_pmos w=4u l=2u
xdcap ARRIVED VSS cap_cmim w=3u l=3u
xdrst ARRIVED ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Long PMOS for a low crossing current on the slow input ramp; short NMOS, since a long one has
* VDD across it in power-down and leaked 9 nA at ff, 100 C
xd1p ARRIVED_B ARRIVED VDD VDD sg13_lv_pmos w=0.5u l=1u
xd1n ARRIVED_B ARRIVED VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends divtap_bias
