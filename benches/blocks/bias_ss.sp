divtap bias filter and bypass, ss 0 C 1.08 V

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include ../../netlist/divtap_core.sp

.temp 0
.param vdd=1.08
.option method=gear reltol=1e-4
.include ../../benches/blocks/include/bias_common.sp
.end
