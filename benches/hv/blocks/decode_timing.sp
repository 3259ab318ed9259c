divtap_hv decode line timing at the major carry

.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/netlist/divtap_string.sp
.include $ROOT/netlist/divtap_hv_tree.sp
.include $ROOT/netlist/divtap_hv_decode.sp

* Feed the bias sink, whose pin has no macro here
rbiasload vddh ibias 100k

* Code 31 to 32 at 2 ns and back at 22 ns, 100 ps edges through 200 ohm
vlow low_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 22n 0 22.1n {vdd})
vhigh high_src 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
rcode0 low_src code0 200
rcode1 low_src code1 200
rcode2 low_src code2 200
rcode3 low_src code3 200
rcode4 low_src code4 200
rcode5 high_src code5 200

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

* Amplifier input pair's gate on SEL, estimated
csel sel 0 0.3p

* Hold VDDQH from an ideal source, so that its current is the charge the decode draws
vhold vddq_hold 0 {vddh}
rhold vddq_hold xdecode.vddqh 1e-3

.control
set num_threads=1
save sel vddq_hold vhold#branch b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5
tran 2p 42n

* Cross each line at half of VDDQH after each change
let half = v(vddq_hold)[0] / 2
foreach edge 1 2
  if $edge = 1
    let start = 2e-9
    set label = up
  else
    let start = 22e-9
    set label = down
  end
  let stop = start + 10e-9
  let first = 1e9
  let last = 0
  foreach line b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5
    let cross = -1
    meas tran cross when v($line)=half cross=1 from=$&start
    if cross < 0
      echo "Error: decode_timing: $line misses the change"
      quit 1
    end
    let delay = (cross - start) * 1e12
    echo "{$line}_{$label}_ps = $&delay"
    if delay < first
      let first = delay
    end
    if delay > last
      let last = delay
    end
  end
  let spread = last - first
  echo "line_spread_{$label}_ps = $&spread"

  * Charge drawn from VDDQH over the 10 ns after the change
  let charge = 1e9
  meas tran charge integ vhold#branch from=$&start to=$&stop
  if charge > 1e8
    echo "Error: decode_timing: no VDDQH charge"
    quit 1
  end
  let charge_pc = -charge * 1e12
  echo "vddqh_charge_{$label}_pc = $&charge_pc"
end
.endc

.end
