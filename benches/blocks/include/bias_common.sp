* divtap bias block check, shared by the corner decks

* Core at code 63 with its loop closed, clamp asserted
VDD vdd 0 {vdd}
VSEL sel 0 0.445
VEN bias_en 0 {vdd}
VCLAMP clamp 0 {vdd}
XCORE sel fb fb out ibias bias_en clamp pu vdd 0 divtap_core
COUT out 0 2p

* Pin current and routing
IPIN ibias 0 5u
CPIN ibias 0 1p

* Small-signal probes into PB and PA
IPB 0 xcore.pb dc 0 ac 1
IPA 0 xcore.xbias.pa dc 0 ac 0

.control
set num_threads=1

* Compare the bypass with PA's 1/gm, clamp asserted
op
let pb_offset_mv = (v(xcore.pb) - v(xcore.xbias.pa)) * 1e3
echo "pb_offset_closed_mv = $&pb_offset_mv"
ac dec 10 1e3 1e4
let ratio = abs(v(xcore.pb) - v(xcore.xbias.pa)) / abs(v(xcore.xbias.pa))
let bypass_ratio = ratio[0]
let pa_ohm = abs(v(xcore.xbias.pa))
let one_over_gm_kohm = pa_ohm[0] / 1e3
echo "bypass_ron_ratio = $&bypass_ratio"
echo "pa_one_over_gm_kohm = $&one_over_gm_kohm"

* Find the filter pole with the clamp released
alter VCLAMP dc = 0
alter IPB acmag = 0
alter IPA acmag = 1
op
let pb_open_offset_mv = (v(xcore.pb) - v(xcore.xbias.pa)) * 1e3
echo "pb_offset_open_mv = $&pb_open_offset_mv"
ac dec 50 1e3 1e8
let gain = db(v(xcore.pb) / v(xcore.xbias.pa))
let pole = 0
meas ac pole when gain=-3.0103 fall=1
let filter_pole_khz = pole / 1e3

echo "filter_pole_khz = $&filter_pole_khz"
.endc
