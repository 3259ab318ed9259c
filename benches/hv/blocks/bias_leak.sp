divtap_hv bias and control shifters in power-down

.param t_release=0
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/benches/hv/blocks/include/bias_bench.sp

* Power-down: enable low, clamp asserted
vbias_en bias_en 0 0
vclamp clamp 0 {vdd}

.control
save v(vddh) v(pb) v(po) v(pd) v(pdb) v(clh) v(xbias.pod) v(xbias.pa) v(xbias.xo) v(xbias.xb) v(xbias.nl) v(xbias.npa) v(ibias) i(vddhsrc) i(vibias) i(vtail) i(vcasc) i(vout)
tran 1n 3u 0 10n

* Average each current over the last microsecond, once the start-up has died away
meas tran i_total avg i(vddhsrc) from=2u to=3u
meas tran i_tail avg i(vtail) from=2u to=3u
meas tran i_casc avg i(vcasc) from=2u to=3u
meas tran i_source avg i(vout) from=2u to=3u
meas tran i_pin avg i(vibias) from=2u to=3u
let sources_na = (i_tail + i_casc + i_source) * 1e9
let bias_ctrl_na = -i_total * 1e9 - sources_na
let pin_na = i_pin * 1e9

* Every gate line at its rail
let vh = v(vddh)[length(v(vddh)) - 1]
let last = length(v(pb)) - 1
let pb_from_vddh_mv = (vh - v(pb)[last]) * 1e3
let po_from_vddh_mv = (vh - v(po)[last]) * 1e3
let pod_from_vddh_mv = (vh - v(xbias.pod)[last]) * 1e3
let pa_from_vddh_mv = (vh - v(xbias.pa)[last]) * 1e3
let nl_mv = v(xbias.nl)[last] * 1e3
let npa_mv = v(xbias.npa)[last] * 1e3

echo "bias_ctrl_pd_na = $&bias_ctrl_na"
echo "sources_pd_na = $&sources_na"
echo "pin_pd_na = $&pin_na"
echo "pb_from_vddh_mv = $&pb_from_vddh_mv"
echo "po_from_vddh_mv = $&po_from_vddh_mv"
echo "pod_from_vddh_mv = $&pod_from_vddh_mv"
echo "pa_from_vddh_mv = $&pa_from_vddh_mv"
echo "nl_mv = $&nl_mv"
echo "npa_mv = $&npa_mv"
.endc
.end
