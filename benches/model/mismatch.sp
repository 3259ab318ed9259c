* divtap model records: one mismatch sample of the string, tree and core

.include $HEADER
.include $NETLIST
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/control.sp
.param code=0
.include $ROOT/benches/include/code.sp

* String, tree and decode, with the foot switch held on through 200 ohm
vpu pu_src 0 {vdd}
rpu pu_src pu 200
xstring vrefh vrefl pu 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 divtap_string
xtree tap_sel
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 0 divtap_tree
xdecode code0 code1 code2 code3 code4 code5 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 0 vdd 0 divtap_decode
xctap tap_sel 0 cparasitic c=15f

* Core, with SEL driven through the tree's path resistance
vsel sel_src 0 $LOW
rsel sel_src sel $RSEL
xcsel sel 0 cparasitic c=15f
xcore sel fb fb out ibias bias_en clamp pu_core vdd 0 divtap_core
cload out 0 2p

.control
op
let k = 0
while k < 64
  let vtap = v(t$&k)
  echo "tap $&k $&vtap"
  let k = k + 1
end
let vhigh = v(vrefh)
let vlow = v(vrefl)
echo "pins $&vhigh $&vlow"

* Take the buffer line from the two end taps
let vsel = v(sel)
let vout = v(out)
echo "line $&vsel $&vout"
alter vsel dc = $HIGH
op
let vsel = v(sel)
let vout = v(out)
echo "line $&vsel $&vout"
.endc
.end
