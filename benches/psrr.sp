* divtap psrr: supply rejection from VDD to OUT
* Small-signal ripple on VDD alone; the references and the bias reference do not move.
* Reports PSRR at mid-code (32) at 100 kHz, 1 MHz and 20 MHz, the same at code 63,
* and the ripple that reaches the selected tap through the pass-gate drive.

.include $ROOT/netlist/divtap.sp
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp
.param code=32

xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap
cload out 0 2p

.control
foreach k 32 63
  alterparam code = $k
  reset
  alter @vdd[acmag] = 1
  ac dec 20 1e3 1e8
  let psrr = -db(v(out))
  let tap = db(v(xdut.sel))
  meas ac psrr_100k find psrr at=1e5
  meas ac psrr_1m find psrr at=1e6
  meas ac psrr_20m find psrr at=2e7
  meas ac tap_100k find tap at=1e5
  if $k = 32
    print psrr > psrr_code32.txt
    echo "psrr_100k_db = $&psrr_100k"
    echo "psrr_1m_db = $&psrr_1m"
    echo "psrr_20m_db = $&psrr_20m"
    echo "tap_ripple_100k_db = $&tap_100k"
  else
    echo "psrr_100k_code63_db = $&psrr_100k"
    echo "psrr_20m_code63_db = $&psrr_20m"
    echo "tap_ripple_100k_code63_db = $&tap_100k"
  end
end
.endc
.end
