* divtap_hv bias with its controls and stand-in loads

.include $ROOT/netlist/divtap_hv_ctrl.sp
.include $ROOT/netlist/divtap_hv_bias.sp
.include $ROOT/benches/hv/include/supplies.sp

* Control inverters on VDD, as in the core
xenbp enb bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenbn enb bias_en 0 0 sg13_lv_nmos w=0.3u l=0.13u
xenp pu enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xenn pu enb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xclbp clb clamp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xclbn clb clamp 0 0 sg13_lv_nmos w=0.3u l=0.13u

* Shifters into VDDH
xenable pu pd pdb vddh 0 divtap_hv_ctrl
xclampctl clb clh clhb vddh 0 divtap_hv_ctrl

xbias ibias pb po pd pdb clh vddh 0 divtap_hv_bias

* Stand-in tail, two units
xtail tail pb vddh vddh sg13_hv_pmos w=20u l=2u ng=4
vtail tail 0 1.5

* Stand-in cascode bias, one unit
xcasc casc pb vddh vddh sg13_hv_pmos w=10u l=2u ng=2
vcasc casc 0 0.7

* Stand-in output source, its drain on a node that moves as OUT does
* OUT is held at VSS until the clamp's release, then climbs to code 63 at 3 V/us
xsrc outs po vddh vddh sg13_hv_pmos w=220u l=2u ng=44
vout outs 0 pwl(0 0 {t_release} 0 {t_release + 0.5u} 1.48)

* Amplifier's power-down switches on PD, 112 um of hv PMOS gate in divtap_hv_amp
cpdload pd 0 0.3p
