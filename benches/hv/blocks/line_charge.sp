divtap_hv charge of the tree's bit lines at the major carry

.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/netlist/divtap_string.sp
.include $ROOT/netlist/divtap_hv_tree.sp

* Feed the bias sink, whose pin has no macro here
rbiasload vddh ibias 100k

* Lines of code 31 before 2 ns and of code 32 after, 200 ps ramps from ideal sources
vfall fall_src 0 pwl(0 {vddh} 2n {vddh} 2.2n 0)
vrise rise_src 0 pwl(0 0 2n 0 2.2n {vddh})
vb0 fall_src b0 0
vb1 fall_src b1 0
vb2 fall_src b2 0
vb3 fall_src b3 0
vb4 fall_src b4 0
vbn5 fall_src bn5 0
vbn0 rise_src bn0 0
vbn1 rise_src bn1 0
vbn2 rise_src bn2 0
vbn3 rise_src bn3 0
vbn4 rise_src bn4 0
vb5 rise_src b5 0

xstring vrefh vrefl vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53
+ t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 divtap_string
xtree sel t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38
+ t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 0
+ divtap_hv_tree
csel sel 0 0.3p

.control
set num_threads=1
save vbn0#branch vbn1#branch vbn2#branch vbn3#branch vbn4#branch vb5#branch
tran 5p 12n

* Charge into each rising line
foreach line bn0 bn1 bn2 bn3 bn4 b5
  let charge = 1e9
  meas tran charge integ v{$line}#branch from=1.9n to=12n
  let charge_fc = charge * 1e15
  echo "line_{$line}_fc = $&charge_fc"
end
.endc

.end
