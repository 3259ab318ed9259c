* divtap supply measurement

.control
tran 1n 6u 0 5n

* Average each source over a quiet window
* Start each checked result at 1e9, since a failed meas leaves its vector as it was.
let core_on = 1e9
let dec_on = 1e9
let refh_on = 1e9
let refl_on = 1e9
let core_off = 1e9
let dec_off = 1e9
let refh_off = 1e9
let refl_off = 1e9
meas tran core_on avg i(vddcore) from=2u to=3u
meas tran dec_on avg i(vdddec) from=2u to=3u
meas tran refh_on avg i(vrefh) from=2u to=3u
meas tran refl_on avg i(vrefl) from=2u to=3u
meas tran core_off avg i(vddcore) from=5u to=6u
meas tran dec_off avg i(vdddec) from=5u to=6u
meas tran refh_off avg i(vrefh) from=5u to=6u
meas tran refl_off avg i(vrefl) from=5u to=6u
if abs(core_on) > 1e8 | abs(dec_on) > 1e8 | abs(refh_on) > 1e8 | abs(refl_on) > 1e8
  echo "Error: supply: a source current is missing while on"
  quit 1
end
if abs(core_off) > 1e8 | abs(dec_off) > 1e8 | abs(refh_off) > 1e8 | abs(refl_off) > 1e8
  echo "Error: supply: a source current is missing in power-down"
  quit 1
end
meas tran out_off find v(out) at=5.99u

* Sum the magnitudes of every source
let active_ua = (abs(core_on) + abs(dec_on) + abs(refh_on) + abs(refl_on)) * 1e6
let pd_na = (abs(core_off) + abs(dec_off) + abs(refh_off) + abs(refl_off)) * 1e9
let pd_core_na = abs(core_off) * 1e9
let pd_decode_na = abs(dec_off) * 1e9
let pd_refs_na = (abs(refh_off) + abs(refl_off)) * 1e9
let active_core_ua = abs(core_on) * 1e6
let out_pd_mv = out_off * 1e3
echo "active_ua = $&active_ua"
echo "active_core_ua = $&active_core_ua"
echo "pd_na = $&pd_na"
echo "pd_core_na = $&pd_core_na"
echo "pd_decode_na = $&pd_decode_na"
echo "pd_refs_na = $&pd_refs_na"
echo "out_pd_mv = $&out_pd_mv"
.endc
