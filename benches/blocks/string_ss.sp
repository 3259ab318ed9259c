divtap string current and foot switch, ss 0 C 1.08 V

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include ../../netlist/divtap_string.sp

.temp 0
.param vdd=1.08

* References through their source resistance
VREFH refh_src 0 0.45
RREFH refh_src refh 100
VREFL refl_src 0 0.15
RREFL refl_src refl 100
VPU pu 0 {vdd}

XSTRING refh refl pu 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54
+ t55 t56 t57 t58 t59 t60 t61 t62 t63 divtap_string

.control
set num_threads=1
op

* Report current, foot resistance and end-tap errors
let istring = -i(vrefh)
let foot_ron = (v(t0) - v(refl)) / istring
let lsb_tap = 0.3 / 64
let error_t0 = (v(t0) - 0.15) / lsb_tap
let error_t63 = (v(t63) - 0.15 - 63 * lsb_tap) / lsb_tap
let r_string = (v(refh) - v(t0)) / istring
echo "string_current_a = $&istring"
echo "string_resistance_ohm = $&r_string"
echo "foot_ron_ohm = $&foot_ron"
echo "tap0_error_lsb = $&error_t0"
echo "tap63_error_lsb = $&error_t63"
.endc

.end
