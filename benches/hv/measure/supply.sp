* divtap_hv supply measurement

.control
tran 1n 6u 0 5n

* Average each source over a quiet window
* Start each checked result at 1e9, since a failed meas leaves its vector as it was.
let lv_on = 1e9
let shift_on = 1e9
let core_on = 1e9
let refh_on = 1e9
let refl_on = 1e9
let lv_off = 1e9
let shift_off = 1e9
let core_off = 1e9
let refh_off = 1e9
let refl_off = 1e9
meas tran lv_on avg i(vddlv) from=2u to=3u
meas tran shift_on avg i(vddhshift) from=2u to=3u
meas tran core_on avg i(vddhcore) from=2u to=3u
meas tran refh_on avg i(vrefh) from=2u to=3u
meas tran refl_on avg i(vrefl) from=2u to=3u
meas tran lv_off avg i(vddlv) from=5u to=6u
meas tran shift_off avg i(vddhshift) from=5u to=6u
meas tran core_off avg i(vddhcore) from=5u to=6u
meas tran refh_off avg i(vrefh) from=5u to=6u
meas tran refl_off avg i(vrefl) from=5u to=6u
if abs(lv_on) > 1e8 | abs(shift_on) > 1e8 | abs(core_on) > 1e8 | abs(refh_on) > 1e8 | abs(refl_on) > 1e8
  echo "Error: supply: a source current is missing while on"
  quit 1
end
if abs(lv_off) > 1e8 | abs(shift_off) > 1e8 | abs(core_off) > 1e8 | abs(refh_off) > 1e8 | abs(refl_off) > 1e8
  echo "Error: supply: a source current is missing in power-down"
  quit 1
end
let out_off = 1e9
meas tran out_off find v(out) at=5.99u

* Sum the magnitudes of every source, and give each group apart
let active_ua = (abs(lv_on) + abs(shift_on) + abs(core_on) + abs(refh_on) + abs(refl_on)) * 1e6
let active_vddh_ua = (abs(shift_on) + abs(core_on)) * 1e6
let pd_na = (abs(lv_off) + abs(shift_off) + abs(core_off) + abs(refh_off) + abs(refl_off)) * 1e9
let pd_lv_inverters_na = abs(lv_off) * 1e9
let pd_hv_shifters_na = abs(shift_off) * 1e9
let pd_rest_na = (abs(core_off) + abs(refh_off) + abs(refl_off)) * 1e9
let out_pd_mv = out_off * 1e3
echo "active_ua = $&active_ua"
echo "active_vddh_ua = $&active_vddh_ua"
echo "pd_na = $&pd_na"
echo "pd_lv_inverters_na = $&pd_lv_inverters_na"
echo "pd_hv_shifters_na = $&pd_hv_shifters_na"
echo "pd_rest_na = $&pd_rest_na"
echo "out_pd_mv = $&out_pd_mv"
.endc
