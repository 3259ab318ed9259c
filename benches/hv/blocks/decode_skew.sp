divtap_hv decode B to BN skew on the tree

.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/netlist/divtap_string.sp
.include $ROOT/netlist/divtap_hv_tree.sp
.include $ROOT/netlist/divtap_hv_decode.sp

* Feed the bias sink, whose pin has no macro here
rbiasload vddh ibias 100k

* Every code bit rises and falls together, 100 ps edges through 200 ohm
vcode code_src 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
rcode0 code_src code0 200
rcode1 code_src code1 200
rcode2 code_src code2 200
rcode3 code_src code3 200
rcode4 code_src code4 200
rcode5 code_src code5 200

* CLHB at VDDH: the clamp is released and the filter bypass is off
xdecode code0 code1 code2 code3 code4 code5 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3
+ bn4 bn5 vddh vdd vddh 0 divtap_hv_decode
xstring vrefh vrefl vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53
+ t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 divtap_string
xtree sel t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38
+ t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 0
+ divtap_hv_tree

.control
set num_threads=1
save xdecode.vddqh b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5
tran 5p 40n

* Take each edge at half of VDDQH and compare B with BN on every bit
* Each measure starts at -1, so that an edge that never comes is caught.
let half = v(xdecode.vddqh)[0] / 2
set worst = 0
foreach i 0 1 2 3 4 5
  let b_rise = -1
  let bn_fall = -1
  let b_fall = -1
  let bn_rise = -1
  meas tran b_rise when v(b$i)=half rise=1
  meas tran bn_fall when v(bn$i)=half fall=1
  meas tran b_fall when v(b$i)=half fall=1
  meas tran bn_rise when v(bn$i)=half rise=1
  let missed = (b_rise le 0) + (bn_fall le 0) + (b_fall le 0) + (bn_rise le 0)
  if missed > 0
    echo "bit $i: an edge is missing"
    set worst = 1
  end
  let skew_rise = b_rise - bn_fall
  let skew_fall = b_fall - bn_rise
  echo "bit{$i}_skew_code_rise_s = $&skew_rise"
  echo "bit{$i}_skew_code_fall_s = $&skew_fall"
  let magnitude = abs(skew_rise)
  if abs(skew_fall) > magnitude
    let magnitude = abs(skew_fall)
  end
  if magnitude > $worst
    set worst = $&magnitude
  end
end
echo "decode_skew_worst_s = $worst"
.endc

.end
