divtap_hv bias residual of PB and PO against VDDH

.param t_release=0
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/benches/hv/blocks/include/bias_bench.sp

* Awake with the clamp released
vbias_en bias_en 0 {vdd}
vclamp clamp 0 0

* Steer the operating point to the awake state
.nodeset v(xbias.pod)={vddh - 0.8} v(po)={vddh - 0.8} v(xbias.pa)={vddh - 0.9} v(pb)={vddh - 0.9}
+ v(ibias)={vddh - 1} v(xbias.hold)={vddh} v(xbias.timer)={vddh}

.control
save v(vddh) v(pb) v(po) v(xbias.pod) v(xbias.pa) v(xbias.land_b) i(vibias)
op

* Check that the landing has ended and the pin carries its current
let landing_over = v(xbias.land_b) / v(vddh)
let ibias_pin_ua = i(vibias) * 1e6
echo "landing_over = $&landing_over"
echo "ibias_pin_ua = $&ibias_pin_ua"

* Drive VDDH alone
alter @vddhsrc[acmag] = 1
ac dec 20 100k 20meg

* Residual of each line, worst over the band
let pb_res = db((v(pb) - v(vddh)) / v(vddh))
let po_res = db((v(po) - v(vddh)) / v(vddh))
let pod_res = db((v(xbias.pod) - v(vddh)) / v(vddh))
let pa_res = db((v(xbias.pa) - v(vddh)) / v(vddh))
let pb_residual_db = vecmax(pb_res)
let po_residual_db = vecmax(po_res)
let pod_residual_db = vecmax(pod_res)
let pa_residual_db = vecmax(pa_res)
let pb_residual_100k_db = pb_res[0]
let po_residual_100k_db = po_res[0]
echo "pb_residual_db = $&pb_residual_db"
echo "po_residual_db = $&po_residual_db"
echo "pb_residual_100k_db = $&pb_residual_100k_db"
echo "po_residual_100k_db = $&po_residual_100k_db"
echo "pod_residual_db = $&pod_residual_db"
echo "pa_residual_db = $&pa_residual_db"
.endc
.end
