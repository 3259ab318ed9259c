divtap_hv VDDH to SEL through the pass-gate drive

.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/netlist/divtap_string.sp
.include $ROOT/netlist/divtap_hv_tree.sp
.include $ROOT/netlist/divtap_hv_decode.sp

.param code=63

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

* SEL wiring to the amplifier, estimated
csel sel 0 20f

.control
set num_threads=1
save sel vddh xdecode.vddqh

* Transfer from the VDDH pin to SEL over the band, codes 32 and 63
set worst = -200
foreach code 32 63
  alterparam code=$code
  reset
  alter @vddhsrc[acmag] = 1
  ac dec 20 100k 20meg
  let transfer = db(v(sel) / v(vddh))
  let peak = vecmax(transfer)
  let at_low = transfer[0]
  let at_high = transfer[length(transfer) - 1]
  echo "sel_vddh_code{$code}_100k_db = $&at_low"
  echo "sel_vddh_code{$code}_20meg_db = $&at_high"
  echo "sel_vddh_code{$code}_peak_db = $&peak"
  if peak > $worst
    set worst = $&peak
  end
end
echo "sel_vddh_worst_db = $worst"

* VDDQH filter pole, where VDDQH falls 3 dB below VDDH
ac dec 50 1k 10meg
let filter = db(v(xdecode.vddqh) / v(vddh))
let corner_db = filter[0] - 3
let pole = -1
meas ac pole when filter = corner_db fall=1
echo "vddqh_pole_hz = $&pole"
.endc

.end
