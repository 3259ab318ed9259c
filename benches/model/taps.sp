* divtap model bench: tap voltages of the string, tree and decode

.include $HEADER
.include $NETLIST
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.param code=0 itest=0
.include $ROOT/benches/include/code.sp

* Hold the foot switch on from VDD through 200 ohm
vpu pu_src 0 {vdd}
rpu pu_src pu 200

xstring vrefh vrefl pu 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 divtap_string
xtree sel
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 0 divtap_tree
xdecode code0 code1 code2 code3 code4 code5 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 0 vdd 0 divtap_decode
xcsel sel 0 cparasitic c=15f

* Feed the unused bias sink from its own source, off the decode's supply
vpark park 0 {vdd}
rpark park ibias 100k

* Probe current into SEL for the path resistance
itest 0 sel {itest}

.control
* Print one line a code: code, SEL, both reference pins, string and decode currents
let k = 0
while k < 64
  alterparam code = $&k
  reset
  let vsel = 1e9
  op
  let vsel = v(sel)
  let vhigh = v(vrefh)
  let vlow = v(vrefl)
  let istring = i(vrefl)
  let idecode = -i(vdd)
  echo "tap $&k $&vsel $&vhigh $&vlow $&istring $&idecode"
  let k = k + 1
end

* Step 10 nA each way through the selected path at codes 0 and 63
foreach code 0 63
  alterparam code = $code
  alterparam itest = -10n
  reset
  op
  set low = $&v(sel)
  alterparam itest = 10n
  reset
  op
  let path = (v(sel) - $low) / 20n
  echo "path $code $&path"
end
.endc
.end
