* bench bias sink against pin voltage, ff 100 C

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.temp 100
.param vrefl=0.15 vrefh=0.45 ibias=5u
.include ../include/references.sp

* Hold the pin at a swept voltage
vpin ibias 0 0.5

.control
set num_threads=1
dc vpin 0.2 1.0 0.1
let pin_ua = i(vibias) * 1e6
let error_pct = vecmax(abs(pin_ua - 5)) / 5 * 100
echo "sink_error_pct = $&error_pct"
.endc
.end
