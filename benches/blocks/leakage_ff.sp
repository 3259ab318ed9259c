divtap tree, decode and foot switch leakage, ff 100 C 1.32 V

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.include ../../netlist/divtap_string.sp
.include ../../netlist/divtap_tree.sp
.include ../../netlist/divtap_decode.sp

.temp 100
.param vdd=1.32 code=0 pu=1.32 itest=0 vrefl=0.15 vrefh=0.45

* Supplies and references through their source resistance
VDD vdd 0 {vdd}
VDDBARE vdd_bare 0 {vdd}
VREFH refh_src 0 {vrefh}
RREFH refh_src refh 100
VREFL refl_src 0 {vrefl}
RREFL refl_src refl 100
VPU pu 0 {pu}

* Clamp the decode's filter bypass whenever the foot switch is off
VCLAMP clamp 0 {vdd-pu}

* Static code through 200 ohm
VCODE0 code0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
VCODE1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
VCODE2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
VCODE3 code3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
VCODE4 code4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
VCODE5 code5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
RCODE0 code0_src code0 200
RCODE1 code1_src code1 200
RCODE2 code2_src code2 200
RCODE3 code3_src code3 200
RCODE4 code4_src code4 200
RCODE5 code5_src code5 200

* Decode driving the tree
XDEC code0 code1 code2 code3 code4 code5 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4
+ bn5 clamp vdd 0 divtap_decode

* Decode alone, outputs open, for its own leakage
XDECBARE code0 code1 code2 code3 code4 code5 open_b0 open_b1 open_b2 open_b3
+ open_b4 open_b5 open_bn0 open_bn1 open_bn2 open_bn3 open_bn4 open_bn5 clamp vdd_bare 0
+ divtap_decode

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

* Measure decode supply and tree leakage at static codes 0 and 63
foreach code 0 63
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
  set ron = $&ron
  alterparam itest=0
  reset
  op
  let offset = v(sel) - v(t$code)
  let leak = offset / $ron
  let offset_lsb = offset / (0.3 / 64)
  let decode_na = -i(vddbare) * 1e9
  let loaded_na = -i(vdd) * 1e9
  echo "tree_ron_tap{$code}_ohm = $ron"
  echo "tree_leak_code{$code}_a = $&leak"
  echo "sel_offset_code{$code}_v = $&offset"
  echo "sel_offset_code{$code}_lsb = $&offset_lsb"
  echo "decode_leak_code{$code}_na = $&decode_na"
  echo "decode_with_tree_code{$code}_na = $&loaded_na"
end

* Find the worst SEL offset over every code
set worst = 0
set worst_code = 0
set code = 0
while $code < 64
  alterparam code=$code
  reset
  op
  let offset = abs(v(sel) - v(t$code))
  if offset > $worst
    set worst = $&offset
    set worst_code = $code
  end
  let next = $code + 1
  set code = $&next
end
let worst_lsb = $worst / (0.3 / 64)
echo "sel_offset_worst_v = $worst"
echo "sel_offset_worst_lsb = $&worst_lsb"
echo "sel_offset_worst_code = $worst_code"

* Measure foot switch leakage in power-down
* VDD goes to 0 V as well, so that no tree gate leaks into the string and
* adds to the reference current.
alterparam vdd=0
alterparam pu=0
alterparam code=0
reset
op
let foot_na = i(vrefl) * 1e9
echo "foot_leak_na = $&foot_na"

* Repeat at Vgs 0 with VREFL at ground and 0.3 V across the string
alterparam vrefl=0
alterparam vrefh=0.3
reset
op
let foot_na = i(vrefl) * 1e9
echo "foot_leak_vgs0_na = $&foot_na"
.endc

.end
