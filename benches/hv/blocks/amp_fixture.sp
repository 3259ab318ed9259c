* divtap_hv amplifier fixture with stand-in bias and tap

.include $ROOT/netlist/divtap_hv_amp.sp
.include $ROOT/netlist/divtap_divider.sp
.include $ROOT/netlist/divtap_hv_clamp.sp
.include $ROOT/benches/hv/include/supplies.sp

* Stand-in gate lines: unit diodes from ideal sinks, held to VDDH by large caps
* line_residual sets each line's ripple against VDDH, as the bias's filter leaves it
eline vline vddh vol='-line_residual * (v(vddh) - vddh)'
xdpb pb pb vline vline sg13_hv_pmos w=10u l=2u ng=2
ipb pb 0 {5u * (1 - pd_on)}
cpb pb vline 100p
xdpo po po vline vline sg13_hv_pmos w=20u l=2u ng=4
ipo po 0 {5u * (1 - pd_on)}
cpo po vline 100p

* Tap as an ideal source behind the string and tree
vtap tap0 0 {vrefl + code * (vrefh - vrefl) / 64}
vstep tap tap0 pwl(0 0 {step_time} 0 {step_time + 1n} {step_codes * (vrefh - vrefl) / 64})
rtap tap sel {rtap}

* Amplifier, divider, feed-forward cap and clamp
vpd pd 0 {pd_on * vddh}
vclh clh 0 {clamp_on * vddh}
xamp sel fbi out pb po pd vddh 0 divtap_hv_amp
xdiv out fbo 0 divtap_divider
xcf out fbo cap_cmim w={cfw} l={cfw}
cload out 0 2p
vclampi out clampd 0
xclamp clampd clh 0 divtap_hv_clamp
