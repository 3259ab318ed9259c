* divtap decode B to BN skew

.include $ROOT/netlist/divtap_string.sp
.include $ROOT/netlist/divtap_tree.sp
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp

* Toggle every code bit from 0 to 1 and back, 100 ps edges through 200 ohm
vcode0 code0_src 0 pulse(0 {vdd} 1n 100p 100p 4n 20n)
vcode1 code1_src 0 pulse(0 {vdd} 1n 100p 100p 4n 20n)
vcode2 code2_src 0 pulse(0 {vdd} 1n 100p 100p 4n 20n)
vcode3 code3_src 0 pulse(0 {vdd} 1n 100p 100p 4n 20n)
vcode4 code4_src 0 pulse(0 {vdd} 1n 100p 100p 4n 20n)
vcode5 code5_src 0 pulse(0 {vdd} 1n 100p 100p 4n 20n)
rcode0 code0_src code0 200
rcode1 code1_src code1 200
rcode2 code2_src code2 200
rcode3 code3_src code3 200
rcode4 code4_src code4 200
rcode5 code5_src code5 200

* Place the decode, awake with the clamp released
xdecode code0 code1 code2 code3 code4 code5 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5
+ 0 vdd 0 divtap_decode

* Load B and BN with the tree, its taps fed from the references through the string
xstring vrefh vrefl vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38
+ t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 t63 divtap_string
xtree sel t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42
+ t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 b0
+ b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 0 divtap_tree

.include $ROOT/benches/measure/decode_skew.sp
.end
