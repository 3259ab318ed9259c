* divtap tree path at code 63

.param itest=0

* Code 63 on every bit
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 {vdd}
vb5 b5 0 {vdd}
vbn0 bn0 0 0
vbn1 bn1 0 0
vbn2 bn2 0 0
vbn3 bn3 0 0
vbn4 bn4 0 0
vbn5 bn5 0 0

* Hold each tap at its string voltage
vt0 t0 0 {vrefl + 0 * (vrefh - vrefl) / 64}
vt1 t1 0 {vrefl + 1 * (vrefh - vrefl) / 64}
vt2 t2 0 {vrefl + 2 * (vrefh - vrefl) / 64}
vt3 t3 0 {vrefl + 3 * (vrefh - vrefl) / 64}
vt4 t4 0 {vrefl + 4 * (vrefh - vrefl) / 64}
vt5 t5 0 {vrefl + 5 * (vrefh - vrefl) / 64}
vt6 t6 0 {vrefl + 6 * (vrefh - vrefl) / 64}
vt7 t7 0 {vrefl + 7 * (vrefh - vrefl) / 64}
vt8 t8 0 {vrefl + 8 * (vrefh - vrefl) / 64}
vt9 t9 0 {vrefl + 9 * (vrefh - vrefl) / 64}
vt10 t10 0 {vrefl + 10 * (vrefh - vrefl) / 64}
vt11 t11 0 {vrefl + 11 * (vrefh - vrefl) / 64}
vt12 t12 0 {vrefl + 12 * (vrefh - vrefl) / 64}
vt13 t13 0 {vrefl + 13 * (vrefh - vrefl) / 64}
vt14 t14 0 {vrefl + 14 * (vrefh - vrefl) / 64}
vt15 t15 0 {vrefl + 15 * (vrefh - vrefl) / 64}
vt16 t16 0 {vrefl + 16 * (vrefh - vrefl) / 64}
vt17 t17 0 {vrefl + 17 * (vrefh - vrefl) / 64}
vt18 t18 0 {vrefl + 18 * (vrefh - vrefl) / 64}
vt19 t19 0 {vrefl + 19 * (vrefh - vrefl) / 64}
vt20 t20 0 {vrefl + 20 * (vrefh - vrefl) / 64}
vt21 t21 0 {vrefl + 21 * (vrefh - vrefl) / 64}
vt22 t22 0 {vrefl + 22 * (vrefh - vrefl) / 64}
vt23 t23 0 {vrefl + 23 * (vrefh - vrefl) / 64}
vt24 t24 0 {vrefl + 24 * (vrefh - vrefl) / 64}
vt25 t25 0 {vrefl + 25 * (vrefh - vrefl) / 64}
vt26 t26 0 {vrefl + 26 * (vrefh - vrefl) / 64}
vt27 t27 0 {vrefl + 27 * (vrefh - vrefl) / 64}
vt28 t28 0 {vrefl + 28 * (vrefh - vrefl) / 64}
vt29 t29 0 {vrefl + 29 * (vrefh - vrefl) / 64}
vt30 t30 0 {vrefl + 30 * (vrefh - vrefl) / 64}
vt31 t31 0 {vrefl + 31 * (vrefh - vrefl) / 64}
vt32 t32 0 {vrefl + 32 * (vrefh - vrefl) / 64}
vt33 t33 0 {vrefl + 33 * (vrefh - vrefl) / 64}
vt34 t34 0 {vrefl + 34 * (vrefh - vrefl) / 64}
vt35 t35 0 {vrefl + 35 * (vrefh - vrefl) / 64}
vt36 t36 0 {vrefl + 36 * (vrefh - vrefl) / 64}
vt37 t37 0 {vrefl + 37 * (vrefh - vrefl) / 64}
vt38 t38 0 {vrefl + 38 * (vrefh - vrefl) / 64}
vt39 t39 0 {vrefl + 39 * (vrefh - vrefl) / 64}
vt40 t40 0 {vrefl + 40 * (vrefh - vrefl) / 64}
vt41 t41 0 {vrefl + 41 * (vrefh - vrefl) / 64}
vt42 t42 0 {vrefl + 42 * (vrefh - vrefl) / 64}
vt43 t43 0 {vrefl + 43 * (vrefh - vrefl) / 64}
vt44 t44 0 {vrefl + 44 * (vrefh - vrefl) / 64}
vt45 t45 0 {vrefl + 45 * (vrefh - vrefl) / 64}
vt46 t46 0 {vrefl + 46 * (vrefh - vrefl) / 64}
vt47 t47 0 {vrefl + 47 * (vrefh - vrefl) / 64}
vt48 t48 0 {vrefl + 48 * (vrefh - vrefl) / 64}
vt49 t49 0 {vrefl + 49 * (vrefh - vrefl) / 64}
vt50 t50 0 {vrefl + 50 * (vrefh - vrefl) / 64}
vt51 t51 0 {vrefl + 51 * (vrefh - vrefl) / 64}
vt52 t52 0 {vrefl + 52 * (vrefh - vrefl) / 64}
vt53 t53 0 {vrefl + 53 * (vrefh - vrefl) / 64}
vt54 t54 0 {vrefl + 54 * (vrefh - vrefl) / 64}
vt55 t55 0 {vrefl + 55 * (vrefh - vrefl) / 64}
vt56 t56 0 {vrefl + 56 * (vrefh - vrefl) / 64}
vt57 t57 0 {vrefl + 57 * (vrefh - vrefl) / 64}
vt58 t58 0 {vrefl + 58 * (vrefh - vrefl) / 64}
vt59 t59 0 {vrefl + 59 * (vrefh - vrefl) / 64}
vt60 t60 0 {vrefl + 60 * (vrefh - vrefl) / 64}
vt61 t61 0 {vrefl + 61 * (vrefh - vrefl) / 64}
vt62 t62 0 {vrefl + 62 * (vrefh - vrefl) / 64}
vt63 t63 0 {vrefl + 63 * (vrefh - vrefl) / 64}

xdut sel t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38
+ t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 0
+ divtap_tree

* Test current out of SEL
itest sel 0 {itest}

.include $ROOT/benches/measure/tree_path.sp
.end
