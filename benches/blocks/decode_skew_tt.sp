divtap decode B to BN skew, tt 25 C 1.2 V

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../netlist/divtap_string.sp
.include ../../netlist/divtap_tree.sp
.include ../../netlist/divtap_decode.sp

.temp 25
.param vdd=1.2
.option method=gear reltol=1e-4

* Supplies and references through their source resistance
VDD vdd 0 {vdd}
VREFH refh_src 0 0.45
RREFH refh_src refh 100
VREFL refl_src 0 0.15
RREFL refl_src refl 100

* Every code bit rises and falls together, 100 ps edges through 200 ohm
VCODE code_src 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
RCODE0 code_src code0 200
RCODE1 code_src code1 200
RCODE2 code_src code2 200
RCODE3 code_src code3 200
RCODE4 code_src code4 200
RCODE5 code_src code5 200

XDEC code0 code1 code2 code3 code4 code5 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4
+ bn5 0 vdd 0 divtap_decode
XSTRING refh refl vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54
+ t55 t56 t57 t58 t59 t60 t61 t62 t63 divtap_string
XTREE sel t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38
+ t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 0 divtap_tree

* Stand in for the tree's wiring, which its schematic leaves out
* Each line's total from Magic's extraction of the drawn tree, lumped to VSS, since the
* VSS shields between a bit's lines leave at most 4.4 fF between B and BN.
CWIRE_B0 b0 0 49f
CWIRE_BN0 bn0 0 49f
CWIRE_B1 b1 0 38f
CWIRE_BN1 bn1 0 37f
CWIRE_B2 b2 0 32f
CWIRE_BN2 bn2 0 31f
CWIRE_B3 b3 0 27f
CWIRE_BN3 bn3 0 26f
CWIRE_B4 b4 0 22f
CWIRE_BN4 bn4 0 22f
CWIRE_B5 b5 0 22f
CWIRE_BN5 bn5 0 14f

.control
set num_threads=1
save code0 code1 code2 code3 code4 code5 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5
tran 2p 7n

* Take each edge at half supply and compare B with BN on every bit
* Each measure starts at -1, so that an edge that never comes is caught
* rather than a value left from the bit before.
let half = 0.6
set worst = 0
foreach i 0 1 2 3 4 5
  let code_rise = -1
  let code_fall = -1
  let b_rise = -1
  let bn_fall = -1
  let b_fall = -1
  let bn_rise = -1
  meas tran code_rise when v(code$i)=half rise=1
  meas tran code_fall when v(code$i)=half fall=1
  meas tran b_rise when v(b$i)=half rise=1
  meas tran bn_fall when v(bn$i)=half fall=1
  meas tran b_fall when v(b$i)=half fall=1
  meas tran bn_rise when v(bn$i)=half rise=1
  let missed = (code_rise le 0) + (code_fall le 0) + (b_rise le 0) + (bn_fall le 0) + (b_fall le 0) + (bn_rise le 0)
  if missed > 0
    echo "bit $i: an edge is missing"
    set worst = 1
  end
  let skew_rise = b_rise - bn_fall
  let skew_fall = b_fall - bn_rise
  let delay_b = b_rise - code_rise
  let delay_bn = bn_fall - code_rise
  echo "bit{$i}_skew_code_rise_s = $&skew_rise"
  echo "bit{$i}_skew_code_fall_s = $&skew_fall"
  echo "bit{$i}_delay_b_rise_s = $&delay_b"
  echo "bit{$i}_delay_bn_fall_s = $&delay_bn"
  let magnitude = max(abs(skew_rise), abs(skew_fall))
  if magnitude > $worst
    set worst = $&magnitude
  end
end
echo "decode_skew_worst_s = $worst"
.endc

.end
