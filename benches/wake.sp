* divtap wake: EN to READY with the sequencer in the run, OUT at code 63 when READY rises
* Also reports when the bias line PB comes within 10 mV of its final value, and the
* IBIAS pin current once awake.

.include $ROOT/netlist/divtap.sp
.include $ROOT/netlist/divtap_macro.sp
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/code.sp
.param code=63 en_on=200n en_off=10u
.include $ROOT/benches/include/sequencer.sp

xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 en rst_n clk ready out divtap_macro
cload out 0 2p

.control
save v(out) v(ready) v(en) v(xdut.xanalog.xcore.pb) i(vibias)
tran 1n 2.6u 0 2n
let lsb = (@vrefh[dc] - @vrefl[dc]) / 32
let half = @vdd[dc] / 2

* READY and the output at that instant
meas tran t_en when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran out_ready find v(out) when v(ready)=$&half rise=1
let ready_us = (t_ready - t_en) * 1e6
let ready_error_lsb = abs(out_ready - 2 * @vrefl[dc] - 63 * lsb) / lsb

* Bias line settling
meas tran pb_final find v(xdut.xanalog.xcore.pb) at=2.59u
let pb_error = abs(v(xdut.xanalog.xcore.pb) - pb_final)
meas tran t_pb when pb_error=0.01 cross=last
let pb_settle_ns = (t_pb - t_en) * 1e9
meas tran pin_current avg i(vibias) from=2.3u to=2.6u
let ibias_pin_ua = pin_current * 1e6

echo "ready_us = $&ready_us"
echo "ready_error_lsb = $&ready_error_lsb"
echo "pb_settle_ns = $&pb_settle_ns"
echo "ibias_pin_ua = $&ibias_pin_ua"
.endc
.end
