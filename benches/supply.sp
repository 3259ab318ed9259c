* divtap supply: active and power-down current from a transient
* The chain is built from its leaf cells, each cell on its own VDD source, so that the
* power-down leakage of the decode and of the core is seen apart. The buffer runs at code 63,
* where the divider draws most, and powers down at 3 us. Reference currents are counted
* at both pins, which counts the string current twice.

.include $ROOT/benches/include/references.sp
.param code=63
.include $ROOT/benches/include/code.sp

* Supplies of each cell
vddcore vddcore 0 {vdd}
vdddec vdddec 0 {vdd}

* Power down at 3 us through 200 ohm
vbiasen biasen_src 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
rbiasen biasen_src bias_en 200
vclamp clamp_src 0 pwl(0 0 3u 0 3.0001u {vdd})
rclamp clamp_src clamp 200

xstring vrefh vrefl pu 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 divtap_string
xtree sel
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 0 divtap_tree
xdecode code0 code1 code2 code3 code4 code5 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vdddec 0 divtap_decode
xcore sel fb fb out ibias bias_en clamp pu vddcore 0 divtap_core
xcsel sel 0 cparasitic c=15f
cload out 0 2p

.control
tran 1n 6u 0 5n

* Average each source over a quiet window
meas tran core_on avg i(vddcore) from=2u to=3u
meas tran dec_on avg i(vdddec) from=2u to=3u
meas tran refh_on avg i(vrefh) from=2u to=3u
meas tran refl_on avg i(vrefl) from=2u to=3u
meas tran core_off avg i(vddcore) from=5u to=6u
meas tran dec_off avg i(vdddec) from=5u to=6u
meas tran refh_off avg i(vrefh) from=5u to=6u
meas tran refl_off avg i(vrefl) from=5u to=6u
meas tran out_off find v(out) at=6u

let active_ua = (abs(core_on) + abs(dec_on) + abs(refh_on) + abs(refl_on)) * 1e6
let pd_na = (abs(core_off) + abs(dec_off) + abs(refh_off) + abs(refl_off)) * 1e9
let pd_core_na = abs(core_off) * 1e9
let pd_decode_na = abs(dec_off) * 1e9
let pd_refs_na = (abs(refh_off) + abs(refl_off)) * 1e9
let active_core_ua = abs(core_on) * 1e6
let out_pd_mv = out_off * 1e3
echo "active_ua = $&active_ua"
echo "active_core_ua = $&active_core_ua"
echo "pd_na = $&pd_na"
echo "pd_core_na = $&pd_core_na"
echo "pd_decode_na = $&pd_decode_na"
echo "pd_refs_na = $&pd_refs_na"
echo "out_pd_mv = $&out_pd_mv"
.endc
.end
