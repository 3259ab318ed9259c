* divtap_hv amplifier operating point and headroom

.param code=0 step_codes=0 step_time=1 rtap=85k cfw=28u line_residual=0 pd_on=0 clamp_on=0
.include $ROOT/benches/hv/blocks/amp_fixture.sp
vprobe fbi fbo 0

* Thermal voltage for the headroom line
bkt ut 0 v=1.380649e-23*(temper+273.15)/1.602176634e-19

.control
save v(vddh) v(xamp.st) v(xamp.s7) v(xamp.tail) v(xamp.d1) v(xamp.x) v(out) v(sel) v(ut) i(vddhsrc)
foreach k 0 32 63
  alterparam code = $k
  reset

  * Settle in a transient, since a failed op would pass silently
  tran 10n 20u
  let n = length(time) - 1
  let vtail = v(xamp.tail)[n]
  let vd1 = v(xamp.d1)[n]
  let vx = v(xamp.x)[n]
  let vout = v(out)[n]
  echo "code $k: tail $&vtail d1 $&vd1 x $&vx out $&vout"

  * Offset, the pair's margin over 5 kT/q + 50 mV, and the current less the stand-in lines' 10 uA
  let vos_mv = (vout / 2 - v(sel)[n]) * 1000
  let vsd_pair = vtail - vd1
  let margin_mv = (vsd_pair - 5 * v(ut)[n] - 0.05) * 1000
  let amp_ua = -i(vddhsrc)[n] * 1e6 - 10
  echo "vos_code{$k}_mv = $&vos_mv"
  echo "pair_vsd_code{$k}_v = $&vsd_pair"
  echo "pair_margin_code{$k}_mv = $&margin_mv"
  echo "iddh_code{$k}_ua = $&amp_ua"

  * Drop across each power-down switch
  let tail_switch_mv = (v(vddh)[n] - v(xamp.st)[n]) * 1000
  let source_switch_mv = (v(vddh)[n] - v(xamp.s7)[n]) * 1000
  echo "tail_switch_mv = $&tail_switch_mv"
  echo "source_switch_mv = $&source_switch_mv"
end
.endc
.end
