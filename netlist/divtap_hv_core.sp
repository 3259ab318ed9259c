* divtap_hv core
.include divtap_hv_ctrl.sp
.include divtap_hv_bias.sp
.include divtap_hv_amp.sp
.include divtap_divider.sp
.include divtap_hv_clamp.sp

.subckt divtap_hv_core SEL FBI FBO OUT IBIAS BIAS_EN CLAMP PU CLHB VDD VDDH VSS

* Control inverters on VDD
* As in divtap's core: short channel, where the lv NMOS leaks least; PU drives the string's 32 um foot switch
xenbp ENB BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xenbn ENB BIAS_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xenp PU ENB VDD VDD sg13_lv_pmos w=1u l=0.13u
xenn PU ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclbp CLB CLAMP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xclbn CLB CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Control shifters into VDDH
* Both inputs are VDD nodes that fall with VDD, so the hv side rests in power-down when VDD is lost.
* The clamp's input is CLB: its NMOS conducts only while the clamp is released. CLHB, low while the
* clamp is applied or VDD is lost, gates the decode's filter bypass.
xcten PU PD PDB VDDH VSS divtap_hv_ctrl
xctcl CLB CLH CLHB VDDH VSS divtap_hv_ctrl

* Blocks
xbias IBIAS PB PO PD PDB CLH VDDH VSS divtap_hv_bias
xamp SEL FBI OUT PB PO PD VDDH VSS divtap_hv_amp
xdiv OUT FBO VSS divtap_divider
* 1.2 pF across the upper half. 16 um let a 1 LSB step overshoot 0.8% at ff, 22 um 0.005%, and
* 34 um slowed the code 0 to 63 step to 0.79 us at ss (amp small_step and settle benches).
xcf OUT FBO cap_cmim w=28u l=28u
xclamp OUT CLH VSS divtap_hv_clamp

.ends divtap_hv_core
