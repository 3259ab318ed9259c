divtap tree path resistance, ss 0 C 1.08 V

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include ../../netlist/divtap_string.sp
.include ../../netlist/divtap_tree.sp

.temp 0
.param vdd=1.08 code=63 itest=0

* References through their source resistance
VREFH refh_src 0 0.45
RREFH refh_src refh 100
VREFL refl_src 0 0.15
RREFL refl_src refl 100
VPU pu 0 {vdd}

* Code bits at the supply rail
VB0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VB1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VB2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VB3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VB4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VB5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VBN0 bn0 0 {vdd-vdd*(floor(code/1)-2*floor(code/2))}
VBN1 bn1 0 {vdd-vdd*(floor(code/2)-2*floor(code/4))}
VBN2 bn2 0 {vdd-vdd*(floor(code/4)-2*floor(code/8))}
VBN3 bn3 0 {vdd-vdd*(floor(code/8)-2*floor(code/16))}
VBN4 bn4 0 {vdd-vdd*(floor(code/16)-2*floor(code/32))}
VBN5 bn5 0 {vdd-vdd*(floor(code/32)-2*floor(code/64))}

XSTRING refh refl pu 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54
+ t55 t56 t57 t58 t59 t60 t61 t62 t63 divtap_string
XTREE sel t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38
+ t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 0 divtap_tree

* Test current into SEL
ITEST 0 sel {itest}

.control
set num_threads=1

* Step 20 nA through the selected path at codes 63 and 0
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
  echo "tap{$code}_v = $&vtap"
  echo "tree_ron_tap{$code}_ohm = $&ron"
end

* Check that every code selects its own tap
* Adjacent taps are 4.7 mV apart, so an error above 1 mV means a wrong tap.
alterparam itest=0
set misses = 0
set worst = 0
set code = 0
while $code < 64
  alterparam code=$code
  reset
  op
  let error = abs(v(sel) - v(t$code))
  if error > 1m
    let count = $misses + 1
    set misses = $&count
    echo "code $code reaches the wrong tap"
  end
  if error > $worst
    set worst = $&error
  end
  let next = $code + 1
  set code = $&next
end
echo "tree_code_misses = $misses"
echo "tree_worst_sel_error_v = $worst"
.endc

.end
