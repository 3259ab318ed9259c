* divtap_hv core PSRR from VDDH with its own bias, stand-in tap

.include $ROOT/netlist/divtap_hv_core.sp
.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/benches/include/control.sp
.param code=32 rtap=85k

* Tap as an ideal source behind the string and tree
vtap tap 0 {vrefl + code * (vrefh - vrefl) / 64}
rtap tap sel {rtap}

xcore sel fbi fbo out ibias bias_en clamp pu clhb vdd vddh 0 divtap_hv_core
cload out 0 2p
vprobe fbi fbo 0

.control
save v(out) v(xcore.pb) v(xcore.po) v(vddh)
foreach k 32 63
  alterparam code = $k
  reset
  alter @vddhsrc[acmag] = 1
  ac dec 50 1e3 1e8
  let psrr = -db(v(out) / v(vddh))
  let pb_residual = db((v(xcore.pb) - v(vddh)) / v(vddh))
  let po_residual = db((v(xcore.po) - v(vddh)) / v(vddh))
  let psrr_100k = 1e9
  let psrr_20m = 1e9
  meas ac psrr_100k find psrr at=1e5
  meas ac psrr_20m find psrr at=2e7
  meas ac pb_res_100k find pb_residual at=1e5
  meas ac po_res_100k find po_residual at=1e5
  if psrr_100k > 1e8 | psrr_20m > 1e8
    echo "Error: psrr: no response at OUT at code $k"
    quit 1
  end
  echo "core_psrr_100k_code{$k}_db = $&psrr_100k"
  echo "core_psrr_20m_code{$k}_db = $&psrr_20m"
end
.endc
.end
