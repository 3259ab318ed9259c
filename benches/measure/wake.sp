* divtap wake measurement

* Take the code from the bench
.csparam wake_code={code}

* Take the logic threshold from the deck's VDD, whichever source feeds it
.csparam logic_half={vdd/2}

.control
save v(out) v(ready) v(en) v(pb) v(po) i(vibias)
tran 1n 2.6u 0 2n

* Keep the wake for the datasheet plot
set wr_singlescale
wrdata wake_waveform.txt v(en) v(out) v(ready) v(pb) v(po)
let lsb = (@vrefh[dc] - @vrefl[dc]) / 32
let half = logic_half

* Find READY and the output at that instant
let t_en = 0
let t_ready = 0
let out_ready = 1e9
meas tran t_en when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran out_ready find v(out) when v(ready)=$&half rise=1
if t_en <= 0 | t_ready <= t_en | out_ready > 1e8
  echo "Error: wake: EN or READY does not rise"
  quit 1
end
let ready_us = (t_ready - t_en) * 1e6
let ready_error_lsb = abs(out_ready - 2 * @vrefl[dc] - wake_code * lsb) / lsb

* Find when each gate line comes within 10 mV of its final value
meas tran pb_final find v(pb) at=2.59u
let pb_error = abs(v(pb) - pb_final)
let t_pb = 0
meas tran t_pb when pb_error=0.01 cross=last
meas tran po_final find v(po) at=2.59u
let po_error = abs(v(po) - po_final)
let t_po = 0
meas tran t_po when po_error=0.01 cross=last
if t_pb <= t_en | t_po <= t_en
  echo "Error: wake: PB or PO does not move after EN"
  quit 1
end
let pb_settle_ns = (t_pb - t_en) * 1e9
let po_settle_ns = (t_po - t_en) * 1e9

* Average the IBIAS pin current once awake
meas tran pin_current avg i(vibias) from=2.3u to=2.6u
let ibias_pin_ua = pin_current * 1e6

echo "ready_us = $&ready_us"
echo "ready_error_lsb = $&ready_error_lsb"
echo "pb_settle_ns = $&pb_settle_ns"
echo "po_settle_ns = $&po_settle_ns"
echo "ibias_pin_ua = $&ibias_pin_ua"
.endc
