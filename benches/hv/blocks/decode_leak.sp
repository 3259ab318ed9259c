divtap_hv decode leakage

.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/netlist/divtap_hv_decode.sp

.param code=0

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

.control
set num_threads=1
save vddsrc#branch vddhsrc#branch

* Idle current of each supply at four static codes, from the end of a short transient
set worst_vdd = 0
set worst_vddh = 0
foreach code 0 63 21 42
  alterparam code=$code
  reset
  tran 1n 200n
  let vdd_na = -vddsrc#branch[length(vddsrc#branch) - 1] * 1e9
  let vddh_na = -vddhsrc#branch[length(vddhsrc#branch) - 1] * 1e9
  echo "decode_vdd_code{$code}_na = $&vdd_na"
  echo "decode_vddh_code{$code}_na = $&vddh_na"
  if vdd_na > $worst_vdd
    set worst_vdd = $&vdd_na
  end
  if vddh_na > $worst_vddh
    set worst_vddh = $&vddh_na
  end
end
echo "decode_vdd_leak_na = $worst_vdd"
echo "decode_vddh_leak_na = $worst_vddh"
.endc

.end
