divtap bias filter and bypass, ff 100 C 1.32 V

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.include ../../netlist/divtap_core.sp

.temp 100
.param vdd=1.32
.option method=gear reltol=1e-4
.include ../../benches/blocks/include/bias_common.sp
.end
