* divtap stability: loop gain of the buffer into 2 pF with its divider
* The chain is built from its leaf cells so that the loop can be opened between the core's FBO and FBI pins.
* A 1 GH choke closes the loop at DC, and 1 F injects the test signal at FBI.
* Reports pm_deg at codes 0 and 63, with the crossover and the open-loop gain (twice the loop gain).

.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp
.param code=0

* Chain from leaf cells
xstring vrefh vrefl pu 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 divtap_string
xtree sel
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 0 divtap_tree
xdecode code0 code1 code2 code3 code4 code5 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vdd 0 divtap_decode
xcore sel fbi fbo out ibias bias_en clamp pu vdd 0 divtap_core
xcsel sel 0 cparasitic c=15f
cload out 0 2p

* Loop opening
lbreak fbo fbi 1e9
cinject fbi inject 1
vinject inject 0 0 ac 1

.include $ROOT/benches/measure/loop_gain.sp
.end
