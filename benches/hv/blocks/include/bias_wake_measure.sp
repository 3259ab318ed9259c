* divtap_hv bias wake stimulus and measurement

* Enable and clamp as ideal VDD-level edges
vbias_en bias_en 0 pwl(0 0 {t_enable} 0 {t_enable + 100p} {vdd})
vclamp clamp 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 100p} 0)

.control
save v(vdd) v(vddh) v(bias_en) v(pb) v(po) i(vibias) i(vddhsrc) i(vtail) i(vcasc) i(vout) v(xbias.land_b) v(xbias.fine)
tran 0.5n 15u 0 5n

let half = v(vdd)[0] / 2
let t_en = 0
meas tran t_en when v(bias_en)=$&half rise=1
if t_en <= 0
  echo "Error: bias_wake: enable does not rise"
  quit 1
end

* Take each line's final value at the end of the run, several filter time constants on
meas tran pb_final find v(pb) at=14.99u
meas tran po_final find v(po) at=14.99u

* Find when each line comes within 10 mV of its final value
let pb_error = abs(v(pb) - pb_final)
let t_pb = 0
meas tran t_pb when pb_error=0.01 cross=last
let po_error = abs(v(po) - po_final)
let t_po = 0
meas tran t_po when po_error=0.01 cross=last
if t_pb <= t_en | t_po <= t_en
  echo "Error: bias_wake: PB or PO does not move after the enable"
  quit 1
end
let pb_settle_ns = (t_pb - t_en) * 1e9
let po_settle_ns = (t_po - t_en) * 1e9

* Worst excursion of each line after 300 ns
let t_check = t_en + 300n
meas tran pb_max max pb_error from=$&t_check to=14.99u
meas tran po_max max po_error from=$&t_check to=14.99u
let pb_excursion_mv = pb_max * 1e3
let po_excursion_mv = po_max * 1e3

* Landing error just before the clamp's release
let t_landed = t_en + 0.6u
meas tran pb_landed find v(pb) at=$&t_landed
meas tran po_landed find v(po) at=$&t_landed
let pb_landing_mv = (pb_landed - pb_final) * 1e3
let po_landing_mv = (po_landed - po_final) * 1e3

* End of the rough phase, and of the landing after the release
let half_h = v(vddh)[0] / 2
let t_fine = 0
meas tran t_fine when v(xbias.fine)=$&half_h rise=1
let rough_ns = (t_fine - t_en) * 1e9
let t_landed_end = 0
meas tran t_landed_end when v(xbias.land_b)=$&half_h rise=1
let landing_end_us = (t_landed_end - t_en) * 1e6

* Pin current once awake
meas tran pin_current avg i(vibias) from=14u to=14.99u
let ibias_pin_ua = pin_current * 1e6

* Current of the bias and both shifters once awake, without the stand-in loads
meas tran i_total avg i(vddhsrc) from=14u to=14.99u
meas tran i_loads avg i(vtail) from=14u to=14.99u
meas tran i_casc avg i(vcasc) from=14u to=14.99u
meas tran i_source avg i(vout) from=14u to=14.99u
let bias_active_ua = (-i_total - i_loads - i_casc - i_source) * 1e6
let vddh_pb = v(vddh)[0] - pb_final
let vddh_po = v(vddh)[0] - po_final

echo "pb_settle_ns = $&pb_settle_ns"
echo "po_settle_ns = $&po_settle_ns"
echo "pb_excursion_mv = $&pb_excursion_mv"
echo "po_excursion_mv = $&po_excursion_mv"
echo "pb_landing_mv = $&pb_landing_mv"
echo "po_landing_mv = $&po_landing_mv"
echo "rough_ns = $&rough_ns"
echo "landing_end_us = $&landing_end_us"
echo "ibias_pin_ua = $&ibias_pin_ua"
echo "bias_active_ua = $&bias_active_ua"
echo "pb_below_vddh_v = $&vddh_pb"
echo "po_below_vddh_v = $&vddh_po"
.endc
