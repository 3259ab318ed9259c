* divtap bias
.subckt divtap_bias IBIAS PB EN_I VDD VSS

* PMOS diode, unit of every current source on PB
* 10u/2u at 5 uA runs near weak inversion, so the tail and output sources keep headroom at ss
xdiode PB PB VDD VDD sg13_lv_pmos w=10u l=2u ng=2

* Isolation from the pin
* 40 kohm of rppd keeps the pin's 1 pF off PB, so the bootstrap cap settles PB in well under 300 ns
xriso PB nsw VSS rppd w=1u l=77u
xriso2 nsw nsw2 VSS rppd w=1u l=77u
* NMOS switch, gate at VDD when on: short channel for low leakage in power-down; 2u drops under 11 mV at 5 uA
xsw nsw2 EN_I IBIAS VSS sg13_lv_nmos w=2u l=0.13u

* Bootstrap cap from PB to VDD
* 1 pF: PB follows VDD ripple above the diode's pole, and 5 uA slews it 0.5 V in about 100 ns at wake
xcpb VDD PB cap_cmim w=25.8u l=25.8u

* Power-down pull-up
* l 0.5u: off in operation with up to 0.6 V across it, so keep it out of the short-channel leakage at ff
xpu PB EN_I VDD VDD sg13_lv_pmos w=0.5u l=0.5u

* Wire load
xcw1 PB VSS cparasitic c=20f
.ends divtap_bias
