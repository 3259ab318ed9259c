divtap_hv tree path resistance

.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/netlist/divtap_string.sp
.include $ROOT/netlist/divtap_hv_tree.sp
.include $ROOT/netlist/divtap_hv_decode.sp

.param code=63 itest=0

* Feed the bias sink, whose pin has no macro here
rbiasload vddh ibias 100k

* Static code at VDD levels
vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}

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

* Test current into SEL
itest 0 sel {itest}

.control
set num_threads=1

* Step 20 nA through the path at taps 63 and 0, VREFH at 0.75 V and at 1.35 V
foreach top 0.75 1.35
  alterparam vrefh=$top
  foreach code 63 0
    alterparam code=$code
    alterparam itest=-10n
    reset
    op
    let probe = v(sel) - v(t$code)
    set drop_low = $&probe
    alterparam itest=10n
    reset
    op
    let probe = v(sel) - v(t$code)
    let ron = (probe - $drop_low) / 20n
    let vtap = v(t$code)
    let vgate = v(xdecode.vddqh)
    if $top = 0.75
      set label = vrefh0p75
    else
      set label = vrefh1p35
    end
    echo "tap{$code}_{$label}_v = $&vtap"
    echo "vddqh_{$label}_code{$code}_v = $&vgate"
    echo "tree_ron_tap{$code}_{$label}_ohm = $&ron"
  end
end

* Check that every code selects its own tap
alterparam vrefh=0.75
alterparam itest=0
set misses = 0
set code = 0
while $code < 64
  alterparam code=$code
  reset
  op
  let error = abs(v(sel) - v(t$code))
  if error > 2m
    let count = $misses + 1
    set misses = $&count
    echo "code $code reaches the wrong tap"
  end
  let next = $code + 1
  set code = $&next
end
echo "tree_code_misses = $misses"
.endc

.end
