* divtap core
.include divtap_bias.sp
.include divtap_amp.sp
.include divtap_divider.sp
.include divtap_clamp.sp

.subckt divtap_core SEL FBI FBO OUT IBIAS BIAS_EN CLAMP PU VDD VSS

* Control inverters
* Short channel, where the lv NMOS leaks least; PU is wider to drive the 32 um foot switch
xenbp ENB BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xenbn ENB BIAS_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xenp PU ENB VDD VDD sg13_lv_pmos w=1u l=0.13u
xenn PU ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclbp CLB CLAMP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xclbn CLB CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclp CLAMP_I CLB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xcln CLAMP_I CLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Blocks
xbias IBIAS PB PO PU ENB CLAMP_I VDD VSS divtap_bias
xamp SEL FBI OUT PB PO ENB VDD VSS divtap_amp
xdiv OUT FBO VSS divtap_divider
* Feed-forward cap across the divider's upper half, aimed at the pole of its 25 kohm with the
* pair's gate capacitance. 1.2 pF takes a 1 LSB step's overshoot at ff from 2.2% to under 0.1%;
* it also slows the large step's last approach, to 0.85 us at ss with 28 um against 0.70 us with 16 um.
xcf OUT FBO cap_cmim w=28u l=28u
xclamp OUT CLAMP_I VSS divtap_clamp

.ends divtap_core
